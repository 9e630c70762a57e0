* SKYCID non-overlapping clock generator

.subckt ck_inv a y vdd vss wn=1 wp=3 l=0.15
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1 $ sized per instance
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1 $ 3x NMOS for slow_cold pull-up
.ends

.subckt ck_nand2 a b y vdd vss wn=2 wp=3
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1 $ 2x for series stack
XMN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1 $ 2x for series stack
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1 $ matches inverter pull-up
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1 $ matches inverter pull-up
.ends

* Delay stage, long channel to keep the chain short
.subckt ck_dly a y vdd vss
Xi1 a m vdd vss ck_inv wn=0.42 wp=1.26 l=0.5
Xi2 m y vdd vss ck_inv wn=0.42 wp=1.26 l=0.5
.ends

* One phase: early and late outputs with complements
.subckt ck_phase en fbin e eb late lateb fbout vdd vss
Xn en fbin n vdd vss ck_nand2
Xi0 n x vdd vss ck_inv
Xe1 x eu vdd vss ck_inv wn=1 wp=3
Xe2 eu e vdd vss ck_inv wn=3 wp=9
Xeb x eb vdd vss ck_inv wn=2 wp=6
Xl1 e lu vdd vss ck_inv wn=1 wp=3
Xl2 lu lu2 vdd vss ck_inv wn=1 wp=3
Xl3 lu2 lateb vdd vss ck_inv wn=2 wp=6
Xl4 lu2 lu3 vdd vss ck_inv wn=1 wp=3
Xl5 lu3 late vdd vss ck_inv wn=3 wp=9
Xf1 late f1 vdd vss ck_inv
Xf2 f1 f2 vdd vss ck_inv
Xf3 f2 f3 vdd vss ck_dly
Xf4 f3 fbout vdd vss ck_inv
Ce e vss 20f $ wire load estimate
Ceb eb vss 20f $ wire load estimate
Cl late vss 20f $ wire load estimate
Clb lateb vss 20f $ wire load estimate
.ends

.subckt clockgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* Input buffer and delay
* In power-down cb is held high, which freezes the phases in phase 1.
Xpd pd pdb vdd vss ck_inv wn=0.42 wp=0.84 $ drives one minimum gate
Xb1 clk pdb cb vdd vss ck_nand2 $ pd gate, drives like the inverter it replaces
Xb2 cb c0 vdd vss ck_inv
Xd1 c0 c1 vdd vss ck_dly
Xd2 c1 c2 vdd vss ck_dly
Xd3 c2 c3 vdd vss ck_dly
Xd4 c3 c4 vdd vss ck_dly
Xb3 c4 c4b vdd vss ck_inv

* Phase 1 while clk is low, phase 2 while clk is high
Xph1 c4b fb2 p1e p1eb p1 p1b fb1 vdd vss ck_phase
Xph2 c4 fb1 p2e p2eb p2 p2b fb2 vdd vss ck_phase
.ends
