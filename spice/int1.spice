* SKYCID first integrator: active-RC around a two-stage Miller OTA

* Matched devices are the separate units that layout/int1.py draws, so every
* unit takes its own mismatch draw and LVS compares like with like.

.subckt ota1 inp inn outp outn cmo cmi vcm ib pd pdb vdd vss

* bias from the ib pin
XMB1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=3 ad=6.53 as=6.53 pd=46.16 ps=46.16 nf=2  $ diode fed by the bias block
XMB2 vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=3 ad=6.53 as=6.53 pd=46.16 ps=46.16 nf=2  $ 1:1 copy, 10 uA
XMB3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1  $ unit sink, 10 uA, every mirror of it keeps its 10 um finger

* The output sinks take their own copy of the bias, one unit on each side.
* Their Cgd carries the output common mode onto their gates, and with the
* tails on the same node that closed a positive common-mode loop that peaked
* near 400 kHz.
XMB4P vbo ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=3 ad=6.53 as=6.53 pd=46.16 ps=46.16 nf=2  $ 1:1 copy, 10 uA
XMB4N vbo ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=3 ad=6.53 as=6.53 pd=46.16 ps=46.16 nf=2  $ 1:1 copy, 10 uA
XMB5P vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1  $ unit sink, 10 uA
XMB5N vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1  $ unit sink, 10 uA

* input quad, halves on the diagonals
XMIPA x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=55 l=1.5 ad=15.95 as=15.95 pd=112.32 ps=112.32 nf=4  $ two halves of 82.5 um2, 2.7 mV offset at 3 sigma
XMIPB x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=55 l=1.5 ad=15.95 as=15.95 pd=112.32 ps=112.32 nf=4  $ two halves of 82.5 um2, 2.7 mV offset at 3 sigma
XMINA x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=55 l=1.5 ad=15.95 as=15.95 pd=112.32 ps=112.32 nf=4  $ two halves of 82.5 um2, 2.7 mV offset at 3 sigma
XMINB x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=55 l=1.5 ad=15.95 as=15.95 pd=112.32 ps=112.32 nf=4  $ two halves of 82.5 um2, 2.7 mV offset at 3 sigma
XMTA tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=82.32 ps=82.32 nf=4  $ 40 uA, half the tail either side of the axis
XMTB tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=82.32 ps=82.32 nf=4  $ 40 uA, half the tail either side of the axis

* first-stage loads
XML1 x1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=67.5 l=3 ad=19.58 as=19.58 pd=138.48 ps=138.48 nf=6  $ fixed 30 uA of the load, long for gain and matching
XML2 x2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=67.5 l=3 ad=19.58 as=19.58 pd=138.48 ps=138.48 nf=6  $ fixed 30 uA of the load, long for gain and matching
XMK1 x1 cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2  $ 10 uA under CMFB, small so the cmi pole stays high
XMK2 x2 cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2  $ 10 uA under CMFB, small so the cmi pole stays high

* output stage
XM5P outp x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=264 l=0.6 ad=76.56 as=76.56 pd=540.76 ps=540.76 nf=22  $ 300 uA, gm2 holds the second pole above 2x UGBW at fast_hot, 85 C
XM5N outn x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=264 l=0.6 ad=76.56 as=76.56 pd=540.76 ps=540.76 nf=22  $ 300 uA, gm2 holds the second pole above 2x UGBW at fast_hot, 85 C
XM6P outp vbo vss vss sky130_fd_pr__nfet_01v8 w=300 l=2 ad=87 as=87 pd=617.4 ps=617.4 nf=30  $ 300 uA output sink, 30 fingers of the 10/2 unit
XM6N outn vbo vss vss sky130_fd_pr__nfet_01v8 w=300 l=2 ad=87 as=87 pd=617.4 ps=617.4 nf=30  $ 300 uA output sink, 30 fingers of the 10/2 unit

* miller compensation
XRZP x1 zp vss sky130_fd_pr__res_high_po w=2.85 l=10  $ 1.28 kohm, zero in the left half plane near the second pole
XRZN x2 zn vss sky130_fd_pr__res_high_po w=2.85 l=10  $ 1.28 kohm, zero in the left half plane near the second pole
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  $ 1.22 pF, MIM like C1 so UGBW tracks 1/RC
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  $ 1.22 pF, MIM like C1 so UGBW tracks 1/RC

* common-mode feedback
* Each sense resistor is five 40 kohm segments of 0.69 um poly.
XRSPA outp rsp1 vss sky130_fd_pr__res_high_po w=0.69 l=83.45  $ 200 kohm sense in all, light next to the output stage
XRSPB rsp1 rsp2 vss sky130_fd_pr__res_high_po w=0.69 l=83.45
XRSPC rsp2 rsp3 vss sky130_fd_pr__res_high_po w=0.69 l=83.45
XRSPD rsp3 rsp4 vss sky130_fd_pr__res_high_po w=0.69 l=83.45
XRSPE rsp4 cms vss sky130_fd_pr__res_high_po w=0.69 l=83.45
XRSNA outn rsn1 vss sky130_fd_pr__res_high_po w=0.69 l=83.45  $ 200 kohm sense in all, light next to the output stage
XRSNB rsn1 rsn2 vss sky130_fd_pr__res_high_po w=0.69 l=83.45
XRSNC rsn2 rsn3 vss sky130_fd_pr__res_high_po w=0.69 l=83.45
XRSND rsn3 rsn4 vss sky130_fd_pr__res_high_po w=0.69 l=83.45
XRSNE rsn4 cms vss sky130_fd_pr__res_high_po w=0.69 l=83.45
XCSP cms outp sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 130 fF sense feedforward, bottom plate on the output
XCSN cms outn sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 130 fF sense feedforward, bottom plate on the output
XMC1 cmo cms ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=2  $ error pair, 10 uA each
XMC2 cmd vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=2  $ error pair, 10 uA each
XMC3 cmo cmo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2  $ 1:1 with XMK1, XMK2
XMC4 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2  $ balances XMC3
XMCT ctail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 nf=2  $ 20 uA tail

* power-down
* Minimum regular-Vt switches on quiet nodes, off in operation: the gate rails
* go to their off rails, x1 and x2 to vdd so the output stage is off, and the
* CMFB control node to vdd.
XMDIB ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ pmos gate rail off
XMDBN vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ tail and sink rail off
XMDBO vbo pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ output sink rail off
XMDX1 x1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ XM5P off
XMDX2 x2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ XM5N off
XMDCM cmo pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ XMK1, XMK2 off through cm1

.ends

.subckt int1 vinp vinn s1p s1n a1p a1n o1p o1n cm1o cm1i vcm rst pd ib1 vdd vss

* input resistors
* Two segments of the RZ DAC's own 20 kohm unit, so Rin/Rdac holds at 2 over
* the resistor corners, heads included.
XRINPA vinp rinp vss sky130_fd_pr__res_high_po w=1.41 l=85.7  $ 40 kohm in two units
XRINPB rinp s1p vss sky130_fd_pr__res_high_po w=1.41 l=85.7
XRINNA vinn rinn vss sky130_fd_pr__res_high_po w=1.41 l=85.7  $ 40 kohm in two units
XRINNB rinn s1n vss sky130_fd_pr__res_high_po w=1.41 l=85.7

* integrating capacitors, top plate on s1
XC1PA s1p o1n sky130_fd_pr__cap_mim_m3_1 w=26.05 l=26.05  $ 5.49 pF in four units under 30 um
XC1PB s1p o1n sky130_fd_pr__cap_mim_m3_1 w=26.05 l=26.05
XC1PC s1p o1n sky130_fd_pr__cap_mim_m3_1 w=26.05 l=26.05
XC1PD s1p o1n sky130_fd_pr__cap_mim_m3_1 w=26.05 l=26.05
XC1NA s1n o1p sky130_fd_pr__cap_mim_m3_1 w=26.05 l=26.05  $ 5.49 pF in four units under 30 um
XC1NB s1n o1p sky130_fd_pr__cap_mim_m3_1 w=26.05 l=26.05
XC1NC s1n o1p sky130_fd_pr__cap_mim_m3_1 w=26.05 l=26.05
XC1ND s1n o1p sky130_fd_pr__cap_mim_m3_1 w=26.05 l=26.05

* reset
* The switches are two fingers with s1 on the shared middle column, which
* halves their junction capacitance on the summing node.
* Shorting C1 alone lets the operating point settle with the pair's input and
* the output both at vss, since s1 then follows o1. The stronger switches to
* vcm hold the input common mode above 0.6 V whatever the output does.
XMRI rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  $ reset inverter
XMRP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ reset inverter
XMSNP s1p rst o1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=2  $ Ron 3.0 kohm with XMSPP at slow_cold, 0.9 V
XMSPP s1p rstb o1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=17.16 ps=17.16 nf=2  $ lvt so it passes vcm at slow_cold
XMSNN s1n rst o1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=2  $ Ron 3.0 kohm with XMSPN at slow_cold, 0.9 V
XMSPN s1n rstb o1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=17.16 ps=17.16 nf=2  $ lvt so it passes vcm at slow_cold
XMVNP s1p rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16 nf=2  $ Ron 0.95 kohm with XMVPP at slow_cold, a third of the C1 short
XMVPP s1p rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=49.16 ps=49.16 nf=2  $ lvt so it passes vcm at slow_cold
XMVNN s1n rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16 nf=2  $ Ron 0.95 kohm with XMVPN at slow_cold, a third of the C1 short
XMVPN s1n rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=49.16 ps=49.16 nf=2  $ lvt so it passes vcm at slow_cold

* power-down inverter
XMDI pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ drives four minimum gates
XMDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ slow edges are fine, pd is static

* amplifier
XOTA a1p a1n o1p o1n cm1o cm1i vcm ib1 pd pdb vdd vss ota1

.ends
