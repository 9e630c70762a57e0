* SKYCID non-overlapping clock generator

* Inverters by size, wn/wp in um; every size is written out for the finger merge
.subckt ck_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 1/3.6, the default size
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.04 as=1.04 pd=7.78 ps=7.78 nf=1 $ 3.6x NMOS for slow_cold pull-up; L = 0.18 leaks 15x less than 0.15 at fast_hot
.ends

.subckt ck_inv2 a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2/6, drives a complement
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=2 $ 3x NMOS for slow_cold pull-up; L = 0.15: the complement edges into int2's and the capdac's PMOS switches set the stage-2 DAC gain
.ends

.subckt ck_inv3 a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=2 $ 3/10.8, drives a phase
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.18 ad=3.13 as=3.13 pd=22.18 ps=22.18 nf=3 $ 3.6x NMOS for slow_cold pull-up; L = 0.18 leaks 15x less than 0.15 at fast_hot
.ends

.subckt ck_inv_long a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ long channel for delay
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ 3x NMOS for slow_cold pull-up
.ends

.subckt ck_nand2 a b y vdd vss
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2x for series stack
XMN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2x for series stack
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.04 as=1.04 pd=7.78 ps=7.78 nf=1 $ matches inverter pull-up
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.04 as=1.04 pd=7.78 ps=7.78 nf=1 $ matches inverter pull-up
.ends

* Delay stage, long channel to keep the chain short
.subckt ck_dly a y vdd vss
Xi1 a m vdd vss ck_inv_long
Xi2 m y vdd vss ck_inv_long
.ends

* One phase: early and late outputs with complements
.subckt ck_phase en fbin e eb late lateb fbout vdd vss
Xn en fbin n vdd vss ck_nand2
Xi0 n x vdd vss ck_inv
Xe1 x eu vdd vss ck_inv
Xe2 eu e vdd vss ck_inv3
Xeb x eb vdd vss ck_inv2
Xl1 e lu vdd vss ck_inv
Xl2 lu lu2 vdd vss ck_inv
Xl3 lu2 lateb vdd vss ck_inv2
Xl4 lu2 lu3 vdd vss ck_inv
Xl5 lu3 late vdd vss ck_inv3
Xf1 late f1 vdd vss ck_inv
Xf2 f1 f2 vdd vss ck_inv
Xf3 f2 f3 vdd vss ck_dly
Xf4 f3 fbout vdd vss ck_inv
.ends

.subckt clockgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* Input buffer and delay
* In power-down cb is held high, which freezes the phases in phase 1.
XMPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ drives one minimum gate
XMPDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives one minimum gate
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
