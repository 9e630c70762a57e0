int2_alone: OTA2 loop gain in phase p2 with bench stand-ins for its neighbours

* Stand-ins: 10 uA out of ib2 for the bias block, the capdac's load as one
* 100 fF MIM unit from each s2 to vcm, and the comparator's input pair as two
* nfet_01v8 gates on o2.
ibias ib2 0 dc 10u
xcdp s2p vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdn s2n vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcmp 0 o2p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xcmn 0 o2n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

.include benches/int2_loop.inc
.end
