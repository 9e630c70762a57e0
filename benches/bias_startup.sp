bias start-up on a 1 us and a 100 us supply ramp

* 1 us ramp
vdda vdda 0 pwl(0 0 1u {vdd})
xba ib1a ib2a 0 vdda 0 bias
vm1a ld1a ib1a 0
xl1a ld1a ld1a vdda vdda sky130_fd_pr__pfet_01v8_lvt w=22.5 l=3 ad=6.53 as=6.53 pd=45.58 ps=45.58 nf=1
xl2a ib2a ib2a vdda vdda sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1

* 100 us ramp
vddb vddb 0 pwl(0 0 100u {vdd})
xbb ib1b ib2b 0 vddb 0 bias
vm1b ld1b ib1b 0
xl1b ld1b ld1b vddb vddb sky130_fd_pr__pfet_01v8_lvt w=22.5 l=3 ad=6.53 as=6.53 pd=45.58 ps=45.58 nf=1
xl2b ib2b ib2b vddb vddb sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1

.control
save i(vm1a) i(vm1b) v(xba.st) v(xbb.st)
tran 20n 105u uic
meas tran ramp1_iref find i(vm1a) at=6u
meas tran ramp100_iref find i(vm1b) at=105u
meas tran ramp1_st find v(xba.st) at=6u
meas tran ramp100_st find v(xbb.st) at=105u
let iref_a = 1e6 * ramp1_iref
let iref_b = 1e6 * ramp100_iref
echo "iref_ua = $&iref_a"
echo "iref_ua = $&iref_b"
echo "startup_node_v = $&ramp1_st"
echo "startup_node_v = $&ramp100_st"
.endc
.end
