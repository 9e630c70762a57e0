* Stage 2 decaying freely from v2 near 0.2 V, v1 held at zero

vdd vdd 0 {vdd}
vcm vcms 0 {vcm}
rcm vcms vcm 50
ccm vcm 0 100n
xbias ib1 ib2 0 vdd 0 bias

vclk clks 0 pulse(0 {vdd} @CLOCK_DELAY@ 200p 200p @CLOCK_HIGH@ @PERIOD@)
rclk clks clk 50

* o1p, o1n, dec, decb and reset
@STIMULUS@

xck clk 0 p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clockgen
xdut o1p o1n s2p s2n s2p s2n o2p o2n cm2 cm2 vcm rst 0 p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd 0 int2
* No DAC, which would step v2 every clock. Its 100 fF units load s2 as in p2.
xcdp s2p vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdn s2n vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* No comparator either: with v2 of one sign its kickback is a steady step
* each clock, which the fit can barely tell from the leak.

.control
save v(o1p) v(o1n) v(o2p) v(o2n) v(p1e) v(p2e) v(dec)
tran 0.1n @STOP@ 0 0.5n
let v1 = v(o1p) - v(o1n)
let v2 = v(o2p) - v(o2n)
let p1e = v(p1e)
let p2e = v(p2e)
let dec = v(dec)
wrdata decay.dat v1 v2 p1e p2e dec
.endc
