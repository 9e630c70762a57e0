SKYCID supply current in power-down with the clock running, transistor level
.include spice/skycid.spice
.param tclk=48.828125n
.csparam tstart={2*tclk}
.csparam tstop={10*tclk}
.csparam vhalf={vdd/2}
.csparam vrefp_src={vrefp}
.csparam vrefn_src={vrefn}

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

* inputs at vcm, rst low, so that pd alone holds the reset
Vin vins 0 {vcm}
Rinp vins vinp 50
Rinn vins vinn 50
Vclk clks 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
Rclk clks clk 50
Vrst rst 0 0
Vpd pd 0 {vdd}

xdut vinp vinn clk rst pd vrefp vrefn vcm bs vdd 0 skycid

* The operating point is taken with pd high, so the 100 nF capacitors start
* charged to their power-down voltages and the reference sources see the
* settled current from the first step. The check below fails the run if a
* fallback operating point left them part-charged. Averages run over whole
* clock periods after the first two, which takes in the gated clock inputs.
.control
set num_threads=1
save i(vdd) i(vrefp) i(vrefn) i(vcm) v(vrefp) v(vrefn) v(xdut.rsti)
tran 0.5n $&tstop
let failed = 0
let droop_p = abs(v(vrefp)[0] - $&vrefp_src)
let droop_n = abs(v(vrefn)[0] - $&vrefn_src)
if droop_p > 1m | droop_n > 1m
  echo "error: reference decoupling not charged at the start"
  let failed = 1
end
let rsti_low = 0
meas tran rsti_low min v(xdut.rsti) from=0 to=$&tstop
if rsti_low < $&vhalf
  echo "error: rsti fell in power-down"
  let failed = 1
end
let ivdd = 1
let ivrefp = 1
let ivrefn = 1
let ivcm = 1
meas tran ivdd avg i(vdd) from=$&tstart to=$&tstop
meas tran ivrefp avg i(vrefp) from=$&tstart to=$&tstop
meas tran ivrefn avg i(vrefn) from=$&tstart to=$&tstop
meas tran ivcm avg i(vcm) from=$&tstart to=$&tstop
if failed = 0
* A source's current flows into its + terminal. A reference can sink
* leakage, so each supply counts by its magnitude.
  let vdd_ua = -1e6*ivdd
  let vrefp_ua = -1e6*ivrefp
  let vrefn_ua = -1e6*ivrefn
  let vcm_ua = -1e6*ivcm
  let current_ua = abs(vdd_ua) + abs(vrefp_ua) + abs(vrefn_ua)
  echo "vdd_ua = $&vdd_ua"
  echo "vrefp_ua = $&vrefp_ua"
  echo "vrefn_ua = $&vrefn_ua"
  echo "vcm_ua = $&vcm_ua"
  echo "current_ua = $&current_ua"
end
.endc
.end
