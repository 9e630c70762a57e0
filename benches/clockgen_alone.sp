clockgen_alone: non-overlap gaps of the phases into int2's and the capdac's switch gates

.param tper = 48.828125n
.param tstart = 5n
.csparam tper = {tper}
.csparam tstart = {tstart}
.csparam vmid = {vdd/2}

* supply, a 20.48 MHz clock with 200 ps edges, pd low
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
vclk clk 0 pulse(0 {vdd} {tstart} 200p 200p {tper/2 - 200p} {tper})
vpd pd 0 0

xck clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clockgen

* Stand-ins for the gates on each phase: int2's and the capdac's switches with
* their channels held at mid-supply (vcm), the capdac's reference-select gates
* on the rails.

* p1: int2 xs1pn, xs1nn, xm2opn, xm2cpn, xm2onn, xm2cnn; capdac xbcpn, xtcpn, xbcnn, xtcnn
xl1a mid p1 mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xl1b mid p1 mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xl1c mid p1 mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl1d mid p1 mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl1e mid p1 mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl1f mid p1 mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl1g mid p1 mid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xl1h mid p1 mid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xl1i mid p1 mid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xl1j mid p1 mid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1

* p1b: int2 xs1pp, xs1np, xm2opp, xm2cpp, xm2onp, xm2cnp; capdac xbcpp, xtcpp, xbcnp, xtcnp
xl1ba mid p1b mid vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xl1bb mid p1b mid vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xl1bc mid p1b mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl1bd mid p1b mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl1be mid p1b mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl1bf mid p1b mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl1bg mid p1b mid vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xl1bh mid p1b mid vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xl1bi mid p1b mid vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xl1bj mid p1b mid vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1

* p1e and p1eb: int2 xs2pn, xs2nn, xs2pp, xs2np
xl1ea mid p1e mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xl1eb mid p1e mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xl1eba mid p1eb mid vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xl1ebb mid p1eb mid vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1

* p2: int2 xs3pn, xs3nn, xm1opn, xm1cpn, xm1onn, xm1cnn; capdac xtspn, xtsnn, xna1n, xna2n, xna1p, xna2p
xl2a mid p2 mid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2
xl2b mid p2 mid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2
xl2c mid p2 mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl2d mid p2 mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl2e mid p2 mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl2f mid p2 mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl2g mid p2 mid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xl2h mid p2 mid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xl2i vss p2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 nf=1
xl2j vss p2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 nf=1
xl2k vdd p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl2l vdd p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* p2b: int2 xs3pp, xs3np, xm1opp, xm1cpp, xm1onp, xm1cnp; capdac xtspp, xtsnp, xnr1n, xnr2n, xnr1p, xnr2p
xl2ba mid p2b mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2
xl2bb mid p2b mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2
xl2bc mid p2b mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl2bd mid p2b mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl2be mid p2b mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl2bf mid p2b mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xl2bg mid p2b mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xl2bh mid p2b mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xl2bi vss p2b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1
xl2bj vss p2b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1
xl2bk vdd p2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xl2bl vdd p2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* p2e and p2eb: int2 xs4pn, xs4nn, xs4pp, xs4np
xl2ea mid p2e mid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2
xl2eb mid p2e mid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2
xl2eba mid p2eb mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2
xl2ebb mid p2eb mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2

.tran 5p {tstart + 2.5*tper}

.control
set num_threads=1
save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)
run

* Each gap runs from the falling phase's switch turning off to the rising
* phase's switch turning on, every edge taken at vdd/2 as in loop_delay. A
* transmission gate is off once both its nmos gate has fallen and its pmos gate
* has risen, and on as soon as either has turned. The clock's second period is
* measured, after the first has settled the feedback.
let trise = $&tstart + $&tper
let tfall = trise + $&tper/2

* clock rising: phase 1 ends, phase 2 begins
meas tran a1 when v(p1)=$&vmid fall=1 td=$&trise
meas tran a1b when v(p1b)=$&vmid rise=1 td=$&trise
meas tran a2 when v(p2)=$&vmid rise=1 td=$&trise
meas tran a2b when v(p2b)=$&vmid fall=1 td=$&trise
meas tran a1e when v(p1e)=$&vmid fall=1 td=$&trise
meas tran a1eb when v(p1eb)=$&vmid rise=1 td=$&trise
meas tran a2e when v(p2e)=$&vmid rise=1 td=$&trise
meas tran a2eb when v(p2eb)=$&vmid fall=1 td=$&trise

* clock falling: phase 2 ends, phase 1 begins
meas tran b2 when v(p2)=$&vmid fall=1 td=$&tfall
meas tran b2b when v(p2b)=$&vmid rise=1 td=$&tfall
meas tran b1 when v(p1)=$&vmid rise=1 td=$&tfall
meas tran b1b when v(p1b)=$&vmid fall=1 td=$&tfall
meas tran b2e when v(p2e)=$&vmid fall=1 td=$&tfall
meas tran b2eb when v(p2eb)=$&vmid rise=1 td=$&tfall
meas tran b1e when v(p1e)=$&vmid rise=1 td=$&tfall
meas tran b1eb when v(p1eb)=$&vmid fall=1 td=$&tfall

* A switch is off at the later of its two gate edges and on at the earlier.
let off1 = a1
if a1b > off1
  let off1 = a1b
end
let on2 = a2
if a2b < on2
  let on2 = a2b
end
let off1e = a1e
if a1eb > off1e
  let off1e = a1eb
end
let on2e = a2e
if a2eb < on2e
  let on2e = a2eb
end
let off2 = b2
if b2b > off2
  let off2 = b2b
end
let on1 = b1
if b1b < on1
  let on1 = b1b
end
let off2e = b2e
if b2eb > off2e
  let off2e = b2eb
end
let on1e = b1e
if b1eb < on1e
  let on1e = b1eb
end

let gaps = vector(4)
let gaps[0] = (on2 - off1)*1e9
let gaps[1] = (on2e - off1e)*1e9
let gaps[2] = (on1 - off2)*1e9
let gaps[3] = (on1e - off2e)*1e9
let gap_p1_p2 = gaps[0]
let gap_p1e_p2e = gaps[1]
let gap_p2_p1 = gaps[2]
let gap_p2e_p1e = gaps[3]
echo "gap_p1_p2_ns = $&gap_p1_p2"
echo "gap_p1e_p2e_ns = $&gap_p1e_p2e"
echo "gap_p2_p1_ns = $&gap_p2_p1"
echo "gap_p2e_p1e_ns = $&gap_p2e_p1e"
let gap = vecmin(gaps)
echo "gap_ns = $&gap"

* early phases lead the late ones at both edges
let lead_rise = (on2 - on2e)*1e9
let lead_fall = (on1 - on1e)*1e9
echo "late_after_early_rise_ns = $&lead_rise"
echo "late_after_early_fall_ns = $&lead_fall"
rusage time
.endc
.end
