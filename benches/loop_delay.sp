SKYCID loop_delay: comparator, flip-flop, RZ DAC and clock generator

.param tper = 48.828125n
.param tclk = 20n
.csparam tper = {tper}
.csparam tedge = {tclk + 100p}
.csparam vmid = {vdd/2}
.csparam vlow = {(vcm + vrefn)/2}
.csparam vhigh = {(vcm + vrefp)/2}

* Supply and references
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

* Clock and reset
Vclk clksrc 0 PULSE(0 {vdd} {tclk} 200p 200p {tper/2 - 200p} {tper})
Rclk clksrc clk 50
Vrst rstsrc 0 PWL(0 {vdd} 55n {vdd} 55.2n 0)
Rrst rstsrc rst 50

* Stage-2 outputs: dec = 1 at odd edges after reset, 0 at even ones
Vo2p o2psrc 0 PULSE({vcm - 20m} {vcm + 20m} {tclk + 2.5*tper} 1n 1n {tper - 1n} {2*tper})
Ro2p o2psrc o2p 50
Vo2n o2nsrc 0 PULSE({vcm + 20m} {vcm - 20m} {tclk + 2.5*tper} 1n 1n {tper - 1n} {2*tper})
Ro2n o2nsrc o2n 50

Xcmp o2p o2n clk rst 0 dec decb d db rzw rsti vdd vss comparator
Xdac d db rzw vrefp vrefn vcm s1p s1n vdd vss rzdac
Xck clk 0 p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clockgen

* Integrator loads: int1 on s1, int2 and the cap DAC on the phases and dec
Vin vinsrc 0 {vcm}
Rinp vinsrc vinp 50
Rinn vinsrc vinn 50
Xbias ib1 ib2 0 vdd vss bias
Xint1 vinp vinn s1p s1n s1p s1n o1p o1n cm1 cm1 vcm rsti 0 ib1 vdd vss int1
Xint2 o1p o1n s2p s2n s2p s2n o2pi o2ni cm2 cm2 vcm rsti 0 p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd vss int2
Xcapdac dec decb p1 p1b p2 p2b vrefp vrefn vcm s2p s2n vdd vss capdac

.tran 50p 420n
.save v(clk) v(p1) v(p2) v(p1e) v(xdac.xp) v(xdac.xn) v(o1p) v(o1n) v(db) v(rzw)

.control
run

* Edge 5 decides d = 1, edge 6 decides d = 0. Each figure takes the worse
* of the two DAC nodes: the later pulse start and end, and the width
* further from half a period.
let failed = 0
foreach k 5 6
  let t0 = $&tedge + $k*$&tper
  let tfall = t0 + $&tper/2
  let tdc = t0 - 1n
  let tds = t0 + 2n
  let tde = tfall + 2n
  if $k = 5
    let lvlp = $&vlow
    let lvln = $&vhigh
  else
    let lvlp = $&vhigh
    let lvln = $&vlow
  end

  let tc = -1
  let tsp = -1
  let tep = -1
  let tsn = -1
  let ten = -1
  let tp = -1
  let tdb = -1
  let trz = -1
  let tdr = tfall - 1n
  meas tran tc when v(clk)=$&vmid rise=1 td=$&tdc
  if $k = 5
    meas tran tsp when v(xdac.xp)=$&lvlp fall=1 td=$&tds
    meas tran tep when v(xdac.xp)=$&lvlp rise=1 td=$&tde
    meas tran tsn when v(xdac.xn)=$&lvln rise=1 td=$&tds
    meas tran ten when v(xdac.xn)=$&lvln fall=1 td=$&tde
    meas tran tdb when v(db)=$&vmid fall=1 td=$&tdr
  else
    meas tran tsp when v(xdac.xp)=$&lvlp rise=1 td=$&tds
    meas tran tep when v(xdac.xp)=$&lvlp fall=1 td=$&tde
    meas tran tsn when v(xdac.xn)=$&lvln fall=1 td=$&tds
    meas tran ten when v(xdac.xn)=$&lvln rise=1 td=$&tde
    meas tran tdb when v(db)=$&vmid rise=1 td=$&tdr
  end
  meas tran tp when v(p1e)=$&vmid fall=1 td=$&tde
  meas tran trz when v(rzw)=$&vmid rise=1 td=$&tdr

  if tc < 0 | tsp < 0 | tep < 0 | tsn < 0 | ten < 0 | tp < 0 | tdb < 0 | trz < 0
    echo "error: edge $k measure failed"
    let failed = failed + 1
  else
    let ts = tsp
    if tsn > ts
      let ts = tsn
    end
    let te = tep
    if ten > te
      let te = ten
    end
    let widthp = (tep - tsp)*1e9
    let widthn = (ten - tsn)*1e9
    let width = widthp
    if abs(widthn - $&tper*0.5e9) > abs(widthp - $&tper*0.5e9)
      let width = widthn
    end
    let delay = (ts - tc)*1e9
    let margin = (tp - te)*1e9
    let window = (trz - tdb)*1e9
    echo "delay_ns = $&delay"
    echo "sample_margin_ns = $&margin"
    echo "rzw_after_db_ns = $&window"
    echo "pulse_width_ns = $&width"
  end
end

* Non-overlap at both clock edges of edge 5
let t0 = $&tedge + 5*$&tper
let tfall = t0 + $&tper/2
let tdc = t0 - 1n
let tdf = tfall - 1n
let a1 = -1
let a2 = -1
let b1 = -1
let b2 = -1
meas tran a1 when v(p1)=$&vmid fall=1 td=$&tdc
meas tran a2 when v(p2)=$&vmid rise=1 td=$&tdc
meas tran b1 when v(p2)=$&vmid fall=1 td=$&tdf
meas tran b2 when v(p1)=$&vmid rise=1 td=$&tdf
if a1 < 0 | a2 < 0 | b1 < 0 | b2 < 0
  echo "error: gap measure failed"
  let failed = failed + 1
else
  let gap = (a2 - a1)*1e9
  if (b2 - b1)*1e9 < gap
    let gap = (b2 - b1)*1e9
  end
  echo "gap_ns = $&gap"
end

if failed > 0
  echo "error: $&failed measure groups failed"
end
.endc
.end
