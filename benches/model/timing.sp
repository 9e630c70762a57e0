* Loop timing: comparator, flip-flop, RZ DAC and clock generator, loaded by
* int1 and int2 as in loop_delay

.param tper = @PERIOD@
.param tclk = @CLOCK_DELAY@
.csparam tper = {tper}
.csparam tedge = {tclk + 100p}
.csparam vmid = {vdd/2}
.csparam vlow = {(vcm + vrefn)/2}
.csparam vhigh = {(vcm + vrefp)/2}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrp vrpsrc 0 {vrefp}
Rrp vrpsrc vrefp 50
Crp vrefp 0 100n
Vrn vrnsrc 0 {vrefn}
Rrn vrnsrc vrefn 50
Crn vrefn 0 100n
Vcm vcmsrc 0 {vcm}
Rcm vcmsrc vcm 50
Ccm vcm 0 100n

Vclk clksrc 0 PULSE(0 {vdd} {tclk} 200p 200p {tper/2 - 200p} {tper})
Rclk clksrc clk 50
Vrst rstsrc 0 PWL(0 {vdd} 5n {vdd} 5.2n 0)
Rrst rstsrc rst 50

* dec = 1 at odd edges after reset, 0 at even ones
Vo2p o2psrc 0 PULSE({vcm - 20m} {vcm + 20m} {tclk + 2.5*tper} 1n 1n {tper - 1n} {2*tper})
Ro2p o2psrc o2p 50
Vo2n o2nsrc 0 PULSE({vcm + 20m} {vcm - 20m} {tclk + 2.5*tper} 1n 1n {tper - 1n} {2*tper})
Ro2n o2nsrc o2n 50

Xcmp o2p o2n clk rst 0 dec decb d db rzw rsti vdd vss comparator
Xdac d db rzw vrefp vrefn vcm s1p s1n vdd vss rzdac
Xck clk 0 p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clockgen

* int1 on s1, int2 and the cap DAC on the phases and dec
Vin vinsrc 0 {vcm}
Rinp vinsrc vinp 50
Rinn vinsrc vinn 50
Xbias ib1 ib2 0 vdd vss bias
Xint1 vinp vinn s1p s1n s1p s1n o1p o1n cm1 cm1 vcm rsti 0 ib1 vdd vss int1
Xint2 o1p o1n s2p s2n s2p s2n o2pi o2ni cm2 cm2 vcm rsti 0 p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd vss int2
Xcapdac dec decb p1 p1b p2 p2b vrefp vrefn vcm s2p s2n vdd vss capdac

.tran 50p @STOP@ 0 @MAX_STEP@
.save v(clk) v(p1e) v(xdac.xp) v(xdac.xn)

.control
run

* Edge 3 decides d = 1 and edge 4 d = 0, the second and third decisions
* after reset. Each pulse starts after the falling edge and ends after the
* next rising one.
foreach k 3 4
  let t0 = $&tedge + $k*$&tper
  let tdc = t0 - 1n
  let tds = t0 + $&tper/4
  let tde = t0 + 3*$&tper/4
  let tc = -1
  let tp = -1
  let tsp = -1
  let tep = -1
  let tsn = -1
  let ten = -1
  meas tran tc when v(clk)=$&vmid rise=1 td=$&tdc
  meas tran tp when v(p1e)=$&vmid fall=1 td=$&tdc
  if $k = 3
    meas tran tsp when v(xdac.xp)=$&vlow fall=1 td=$&tds
    meas tran tep when v(xdac.xp)=$&vlow rise=1 td=$&tde
    meas tran tsn when v(xdac.xn)=$&vhigh rise=1 td=$&tds
    meas tran ten when v(xdac.xn)=$&vhigh fall=1 td=$&tde
  else
    meas tran tsp when v(xdac.xp)=$&vhigh rise=1 td=$&tds
    meas tran tep when v(xdac.xp)=$&vhigh fall=1 td=$&tde
    meas tran tsn when v(xdac.xn)=$&vlow fall=1 td=$&tds
    meas tran ten when v(xdac.xn)=$&vlow rise=1 td=$&tde
  end
  let clock_$k = tc
  let sample_$k = tp
  let start_p_$k = tsp
  let end_p_$k = tep
  let start_n_$k = tsn
  let end_n_$k = ten
  print clock_$k sample_$k start_p_$k end_p_$k start_n_$k end_n_$k
end
.endc
