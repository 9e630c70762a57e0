int2_loop: OTA2 loop gain in phase p2, differential and common mode

* Surroundings: the bias block, the references and the capacitive DAC with
* alternating decisions on s2, and the comparator as the load on o2 with its
* clock low (precharge) in the op and AC runs.
vrp vrps 0 {vrefp}
rrp vrps vrefp 50
crp vrefp 0 100n
vrn vrns 0 {vrefn}
rrn vrns vrefn 50
crn vrefn 0 100n
xbias ib1 ib2 0 vdd 0 bias
vdec decs 0 dc {vdd} pulse(0 {vdd} {0.8n} {tr} {tr} {tclk-tr} {2*tclk})
vdecb decbs 0 dc 0 pulse({vdd} 0 {0.8n} {tr} {tr} {tclk-tr} {2*tclk})
rdec decs dec 50
rdecb decbs decb 50
vclk clks 0 dc 0 pulse(0 {vdd} 0 {tr} {tr} {0.5*tclk-tr} {tclk})
rclk clks clk 50
xdac dec decb p1 p1b p2 p2b vrefp vrefn vcm s2p s2n vdd 0 capdac
xcmp o2p o2n clk rst 0 cdec cdecb cd cdb crzw crsti vdd 0 comparator

.include benches/int2_loop.inc
.end
