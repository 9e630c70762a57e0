comparator_alone: rzw margin after db at both decisions, ideal clock and +-1 mV inputs

.param tper = 48.828125n
.param tclk = 20n
.csparam tper = {tper}
.csparam tedge = {tclk + 100p}
.csparam vmid = {vdd/2}

* Supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* Clock with 200 ps edges, reset released at 55 ns as in loop_delay
Vclk clksrc 0 PULSE(0 {vdd} {tclk} 200p 200p {tper/2 - 200p} {tper})
Rclk clksrc clk 50
Vrst rstsrc 0 PWL(0 {vdd} 55n {vdd} 55.2n 0)
Rrst rstsrc rst 50

* Inputs at vcm +-1 mV, swapped every period: edge 5 decides d = 1, edge 6 d = 0
Vo2p o2psrc 0 PULSE({vcm - 1m} {vcm + 1m} {tclk + 2.5*tper} 1n 1n {tper - 1n} {2*tper})
Ro2p o2psrc o2p 50
Vo2n o2nsrc 0 PULSE({vcm + 1m} {vcm - 1m} {tclk + 2.5*tper} 1n 1n {tper - 1n} {2*tper})
Ro2n o2nsrc o2n 50

Xcmp o2p o2n clk rst 0 dec decb d db rzw rsti vdd vss comparator

* Loads as gate stand-ins, drain, source and bulk on a rail:
* d and db each drive one rzdac decode nand's b input (8/7.2),
* rzw both nands' a inputs and the dac_inv of 3/10.8,
* dec and decb each a capdac nand and nor input (1.3 + 0.65 N, 1 + 2 P),
* rsti the reset switch gates and the reset inverters of int1 and int2.
xldn vss d vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
xldp vdd d vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.18
xlbn vss db vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
xlbp vdd db vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.18
xlrn vss rzw vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 nf=5
xlrp vdd rzw vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.18 nf=3
xlen vss dec vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 nf=2
xlep vdd dec vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2
xlfn vss decb vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 nf=2
xlfp vdd decb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2
xlsn vss rsti vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 nf=2
xlsp vdd rsti vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 nf=2
xlsl vss rsti vss vss sky130_fd_pr__nfet_01v8_lvt w=49 l=0.15 nf=13

.tran 10p 345n
.save v(clk) v(db) v(rzw) v(rsti)

.control
set num_threads=1
run

* rzw's rise after db's edge, both at vdd/2, as in loop_delay
let failed = 0
let worst = 1e9
foreach k 5 6
  let tdr = $&tedge + $k*$&tper + $&tper/2 - 1n
  let tdb = -1
  let trz = -1
  if $k = 5
    meas tran tdb when v(db)=$&vmid fall=1 td=$&tdr
  else
    meas tran tdb when v(db)=$&vmid rise=1 td=$&tdr
  end
  meas tran trz when v(rzw)=$&vmid rise=1 td=$&tdr
  if tdb < 0 | trz < 0
    echo "error: edge $k measure failed"
    let failed = failed + 1
  else
    let window = (trz - tdb)*1e12
    echo "edge $k: rzw $&window ps after db"
    if window < worst
      let worst = window
    end
  end
end
if failed > 0
  echo "error: $&failed edges without a figure"
else
  echo "rzw_margin_ps = $&worst"
end
.endc
.end
