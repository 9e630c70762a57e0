* Comparator offset and hysteresis: o2 ramped slowly up and down through zero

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

vclk clks 0 pulse(0 {vdd} @CLOCK_DELAY@ 200p 200p @CLOCK_HIGH@ @PERIOD@)
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
rrst rsts rst 50

* o2p and o2n
@STIMULUS@

* The comparator runs without the RZ DAC, cap DAC and clock generator that
* its outputs drive in the modulator. With them both thresholds came out the
* same at tt (steps of 0.06 mV), and the run took four times as long.
xcmp o2p o2n clk rst 0 dec decb d db rzw rsti vdd 0 comparator

.control
save v(o2p) v(o2n) v(dec)
tran 0.1n @STOP@ 0 0.5n
let v2 = v(o2p) - v(o2n)
let dec = v(dec)
wrdata comparator.dat v2 dec
.endc
