* Small made-up cell for the finger merge: a child amplifier with a pair drawn as two parallel units
.subckt amp inp outp bias vdd vss
XMA outp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2  $ pair, unit a
XMB outp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2  $ pair, unit b
XMT tail bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=3
+ ad=1.74 as=1.74
.ends
.subckt top inp outp bias vdd vss
XMR outp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XA inp outp bias vdd vss amp
XC outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
