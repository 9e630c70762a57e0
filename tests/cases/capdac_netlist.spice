* capdac as merge_fingers writes it, cut down to the devices the bench reads
.subckt capdac dec decb p1 p1b p2 p2b vrefp vrefn vcm s2p s2n vdd vss
XM24 tn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM26 tn p2 s2n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM27 tn p2b s2n vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM28 tp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM30 s2p p2 tp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM31 tp p2b s2p vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X7 tn bn sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X28 tp bp sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
Cw0 bn bp 3.3855e-16
Cw9 bn tn 4.5e-15
Cw11 bn vcm 2.16283e-15
Cw25 bp tp 4.5e-15
Cw26 bp vcm 2.16283e-15
Cw80 tp bp 0.25f
Cw81 tp vss 1.2e-15
.ends capdac
