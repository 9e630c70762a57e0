* SKYCID bias generator, constant-gm core on res_high_po with start-up

.subckt bias ib1 ib2 pd vdd vss

* core mirror
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=1.45 as=1.81 pd=5.58 ps=9.77 nf=4  $ lvt for headroom at slow_cold
XM4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=1.45 as=1.81 pd=5.58 ps=9.77 nf=4  $ matched to XM3

* beta multiplier
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=27.5 l=1.5 ad=3.99 as=7.98 pd=28.08 ps=56.16 nf=2  $ same current density as the OTA1 pair
XM2A vbp vbn rs vss sky130_fd_pr__nfet_01v8_lvt w=27.5 l=1.5 ad=3.99 as=7.98 pd=28.08 ps=56.16 nf=2  $ K = 4 units
XM2B vbp vbn rs vss sky130_fd_pr__nfet_01v8_lvt w=27.5 l=1.5 ad=3.99 as=7.98 pd=28.08 ps=56.16 nf=2  $ K = 4 units
XM2C vbp vbn rs vss sky130_fd_pr__nfet_01v8_lvt w=27.5 l=1.5 ad=3.99 as=7.98 pd=28.08 ps=56.16 nf=2  $ K = 4 units
XM2D vbp vbn rs vss sky130_fd_pr__nfet_01v8_lvt w=27.5 l=1.5 ad=3.99 as=7.98 pd=28.08 ps=56.16 nf=2  $ K = 4 units
XRSA rs rs1 vss sky130_fd_pr__res_high_po w=2.85 l=13.41  $ 6.69 kohm in four, 10 uA at tt, a width Magic extracts; each segment brings its own contact heads, so l is under 57.5/4
XRSB rs1 rs2 vss sky130_fd_pr__res_high_po w=2.85 l=13.41
XRSC rs2 rs3 vss sky130_fd_pr__res_high_po w=2.85 l=13.41
XRSD rs3 vss vss sky130_fd_pr__res_high_po w=2.85 l=13.41

* start-up
XMS1 st pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ weak pull-up, sub-uA leg
XMS2 st vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=27.5 l=1.5 ad=3.99 as=7.98 pd=28.08 ps=56.16 nf=2  $ copy of XM1, beats XMS1 once running
XMS3 vbp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  $ kicks vbp low while st is high

* outputs
XMO1 ib1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=27.5 l=1.5 ad=3.99 as=7.98 pd=28.08 ps=56.16 nf=2  $ 1:1 with XM1
XMO2 ib2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=27.5 l=1.5 ad=3.99 as=7.98 pd=28.08 ps=56.16 nf=2  $ 1:1 with XM1

* power-down
* XMS1's gate on pd cuts the start-up leg. st is then held low, or XMS3
* would fight XMDP.
XMDI pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ drives one minimum gate
XMDQ pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1  $ drives one minimum gate
XMDP vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ XM3, XM4 off
XMDN vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ core and outputs off
XMDS st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ XMS3 off

.ends
