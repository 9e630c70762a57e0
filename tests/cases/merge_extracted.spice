* top, extracted: four pair fingers, three tail fingers, a dummy pair finger, wiring
.subckt top inp outp bias vdd vss
X0 outp inp xa_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=1.2 ps=8.6 w=4 l=1
X1 xa_tail inp outp vss sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=8.6 as=0.6 ps=4.3 w=4 l=1
X2 outp inp xa_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=1.2 ps=8.6 w=4 l=1
X3 xa_tail inp outp vss sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=8.6 as=0.6 ps=4.3 w=4 l=1
X4 xa_tail xa_tail xa_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=1
X5 xa_tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X6 vss bias xa_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X7 xa_tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X8 outp vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X9 outp vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 inp outp 1.5e-15
Cw1 xa_tail vss 2.5e-15
.ends top
