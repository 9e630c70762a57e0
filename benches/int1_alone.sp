int1 alone: loop gain with bench stand-ins for its neighbours

* Stand-ins: 10 uA out of ib1 for the bias block, the RZ DAC's zero state as
* its two res_high_po units to vcm, and stage 2 in p1 as a 200 fF MIM to vcm.
.subckt surroundings s1p s1n o1p o1n ib1 vcm vdd
ibias ib1 0 dc 10u
xrdp s1p vcm 0 sky130_fd_pr__res_high_po w=1.41 l=85.7
xrdn s1n vcm 0 sky130_fd_pr__res_high_po w=1.41 l=85.7
xcsp o1p vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcsn o1n vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends surroundings

.include benches/int1_loop.inc
.end
