* SKYCID first integrator: active-RC around a two-stage Miller OTA

.subckt ota1 inp inn outp outn cmo cmi vcm ib vdd vss

* bias from the ib pin
XMB1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=3 ad=6.53 as=6.53 pd=45.58 ps=45.58 nf=1  $ diode fed by the bias block
XMB2 vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=3 ad=6.53 as=6.53 pd=45.58 ps=45.58 nf=1  $ 1:1 copy, 10 uA
XMB3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1  $ unit sink, 10 uA

* input stage
XMIP x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=110 l=1.5 ad=31.9 as=31.9 pd=225.8 ps=225.8 nf=10  $ 165 um2 for 2.7 mV offset at 3 sigma
XMIN x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=110 l=1.5 ad=31.9 as=31.9 pd=225.8 ps=225.8 nf=10  $ 165 um2 for 2.7 mV offset at 3 sigma
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 m=8  $ 80 uA tail
XML1 x1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=67.5 l=3 ad=19.58 as=19.58 pd=135.58 ps=135.58 nf=1  $ fixed 30 uA of the load, long for gain and matching
XML2 x2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=67.5 l=3 ad=19.58 as=19.58 pd=135.58 ps=135.58 nf=1  $ fixed 30 uA of the load, long for gain and matching
XMK1 x1 cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1  $ 10 uA under CMFB, small so the cmi pole stays high
XMK2 x2 cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1  $ 10 uA under CMFB, small so the cmi pole stays high

* output stage
XM5P outp x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=216 l=0.6 ad=62.64 as=62.64 pd=442.44 ps=442.44 nf=18  $ 250 uA, gm2 sets the second pole above 2x UGBW
XM5N outn x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=216 l=0.6 ad=62.64 as=62.64 pd=442.44 ps=442.44 nf=18  $ 250 uA, gm2 sets the second pole above 2x UGBW
XM6P outp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 m=25  $ 250 uA output sink
XM6N outn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 m=25  $ 250 uA output sink

* miller compensation
XRZP x1 zp vss sky130_fd_pr__res_high_po w=2 l=7 $ 1.15 kohm, above 1/gm2, puts the zero in the left half plane
XRZN x2 zn vss sky130_fd_pr__res_high_po w=2 l=7 $ 1.15 kohm, above 1/gm2, puts the zero in the left half plane
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 w=22.55 l=22.55  $ 1.05 pF, MIM like C1 so UGBW tracks 1/RC
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 w=22.55 l=22.55  $ 1.05 pF, MIM like C1 so UGBW tracks 1/RC

* common-mode feedback
XRSP outp cms vss sky130_fd_pr__res_high_po w=1 l=600 $ 200 kohm sense, light next to the output stage
XRSN outn cms vss sky130_fd_pr__res_high_po w=1 l=600 $ 200 kohm sense, light next to the output stage
XCSP outp cms sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 130 fF, sense feedforward
XCSN outn cms sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 130 fF, sense feedforward
XMC1 cmo cms ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ error pair, 10 uA each
XMC2 cmd vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ error pair, 10 uA each
XMC3 cmo cmo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1  $ 1:1 with XMK1, XMK2
XMC4 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1  $ balances XMC3
XMCT ctail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 m=2  $ 20 uA tail

.ends

.subckt int1 vinp vinn s1p s1n a1p a1n o1p o1n cm1o cm1i vcm rst ib1 vdd vss

* input resistors
XRINP vinp s1p vss sky130_fd_pr__res_high_po w=2 l=245  $ 40 kohm
XRINN vinn s1n vss sky130_fd_pr__res_high_po w=2 l=245  $ 40 kohm

* integrating capacitors
XC1P s1p o1n sky130_fd_pr__cap_mim_m3_1 w=52.25 l=52.25  $ 5.493 pF
XC1N s1n o1p sky130_fd_pr__cap_mim_m3_1 w=52.25 l=52.25  $ 5.493 pF

* reset
* Shorting C1 alone lets the operating point settle with the pair's input and
* the output both at vss, since s1 then follows o1. The stronger switches to
* vcm hold the input common mode above 0.6 V whatever the output does.
XMRI rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  $ reset inverter
XMRP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ reset inverter
XMSNP s1p rst o1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ Ron 3.0 kohm with XMSPP at slow_cold, 0.9 V
XMSPP s1p rstb o1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1  $ lvt so it passes vcm at slow_cold
XMSNN s1n rst o1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ Ron 3.0 kohm with XMSPN at slow_cold, 0.9 V
XMSPN s1n rstb o1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1  $ lvt so it passes vcm at slow_cold
XMVNP s1p rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1  $ Ron 0.95 kohm with XMVPP at slow_cold, a third of the C1 short
XMVPP s1p rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1  $ lvt so it passes vcm at slow_cold
XMVNN s1n rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1  $ Ron 0.95 kohm with XMVPN at slow_cold, a third of the C1 short
XMVPN s1n rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1  $ lvt so it passes vcm at slow_cold

* amplifier
XOTA a1p a1n o1p o1n cm1o cm1i vcm ib1 vdd vss ota1

* wire loads
CWS1P s1p vss 10f  $ wire load estimate
CWS1N s1n vss 10f  $ wire load estimate
CWO1P o1p vss 15f  $ wire load estimate
CWO1N o1n vss 15f  $ wire load estimate

.ends
