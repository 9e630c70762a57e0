* Stage 2 clock by clock, with v1 and the decisions from the bench

vdd vdd 0 {vdd}
vrp vrps 0 {vrefp}
rrp vrps vrefp 50
crp vrefp 0 100n
vrn vrns 0 {vrefn}
rrn vrns vrefn 50
crn vrefn 0 100n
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
xdac dec decb p1 p1b p2 p2b vrefp vrefn vcm s2p s2n vdd 0 capdac
* the comparator loads o2 as in the modulator, its decisions go nowhere
xcmp o2p o2n clk rst 0 cdec cdecb cd cdb crzw crsti vdd 0 comparator

.control
save v(o1p) v(o1n) v(o2p) v(o2n) v(p1e) v(p2e) v(dec)
tran 0.1n @STOP@ 0 0.5n
let v1 = v(o1p) - v(o1n)
let v2 = v(o2p) - v(o2n)
let p1e = v(p1e)
let p2e = v(p2e)
let dec = v(dec)
wrdata stage2.dat v1 v2 p1e p2e dec
.endc
