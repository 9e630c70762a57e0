SKYCID wake-up from power-down with rst high, transistor level
.param tpd=100n tstop=10.1u
.csparam tstop={tstop}

* supply and references through 50 ohm, decoupled on the bench side
Vdd vdds 0 {vdd}
Rdd vdds vdd 50m
Vrefp vrefps 0 {vrefp}
Rrefp vrefps vrefp 50
Crefp vrefp 0 100n
Vrefn vrefns 0 {vrefn}
Rrefn vrefns vrefn 50
Crefn vrefn 0 100n
Vcm vcms 0 {vcm}
Rcm vcms vcm 50
Ccm vcm 0 100n

* inputs at vcm, pd falls at tpd
Vin vins 0 {vcm}
Rinp vins vinp 50
Rinn vins vinn 50
Vrst rst 0 {vdd}
Vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd+200p} 0)

* The clock is stopped. With rst high the synchroniser holds rsti high
* through its asynchronous set, so no clock edge reaches the integrators,
* the DACs or the bias, and a clock would only refresh int2's CMFB
* capacitors towards the value that the reset switch already sets.
Vclk clk 0 0

* Blocks wired as spice/skycid.spice, with an ammeter in each bias line
xbias ib1b ib2b pd vdd 0 bias
Vib1 ib1 ib1b 0
Vib2 ib2 ib2b 0
xint1 vinp vinn s1p s1n s1p s1n o1p o1n cm1 cm1 vcm rsti pd ib1 vdd 0 int1
xrzdac bs db rzw vrefp vrefn vcm s1p s1n vdd 0 rzdac
xint2 o1p o1n s2p s2n s2p s2n o2p o2n cm2 cm2 vcm rsti pd p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd 0 int2
xcapdac dec decb p1 p1b p2 p2b vrefp vrefn vcm s2p s2n vdd 0 capdac
xcomparator o2p o2n clk rst pd dec decb bs db rzw rsti vdd 0 comparator
xclockgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clockgen

* The run goes on 10 us past the release, twice the limit. The post script
* takes the final values from the last microsecond and fails the run if
* any of them moved by a fifth of its tolerance in the last 3 us.
.control
set num_threads=1
* Trapezoidal integration rang in the ammeter currents, 2 uA from step to step.
option method=gear
save v(pd) i(vib1) i(vib2) v(cm1) v(cm2)
tran 5n $&tstop 0 10n
wrdata wake.dat v(pd) i(vib1) i(vib2) v(cm1) v(cm2)
.endc
.end
