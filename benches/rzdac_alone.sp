rzdac_alone: RZ DAC on-current into a held virtual ground against one kit res_high_po unit

.param tper = 48.828125n
.param tedge = 100p
.param ton1 = 5n
.param ton2 = {ton1 + tper}
.csparam tper = {tper}
.csparam ton1 = {ton1}
.csparam ton2 = {ton2}

* Supply, references and the virtual grounds of int1, all ideal
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}
Vsp s1p 0 {vcm}
Vsn s1n 0 {vcm}

* Comparator stand-ins: two rzw pulses of half a period, d = 1 for the first and d = 0 for the second
Vrzw rzw 0 PULSE(0 {vdd} {ton1 - tedge/2} {tedge} {tedge} {tper/2 - tedge} {tper})
Vd d 0 PWL(0 {vdd} 40n {vdd} {40n + tedge} 0)
Vdb db 0 PWL(0 0 40n 0 {40n + tedge} {vdd})

Xdut d db rzw vrefp vrefn vcm s1p s1n vdd vss rzdac

* One kit unit from each reference to a held vcm, with the DAC resistor's orientation and body
Vhigh rhigh 0 {vrefp}
Vhighcm rhighcm 0 {vcm}
Xhigh rhigh rhighcm vss sky130_fd_pr__res_high_po w=1.41 l=85.7
Vlow rlow 0 {vrefn}
Vlowcm rlowcm 0 {vcm}
Xlow rlow rlowcm vss sky130_fd_pr__res_high_po w=1.41 l=85.7

.tran 20p 85n

.control
set num_threads=1
run

* On-currents over the settled part of each pulse. Current into s1p or s1n is
* positive when the side sits at vrefp, as in the high unit.
let t1 = $&ton1 + 8n
let t2 = $&ton1 + $&tper/2 - 1n
let t3 = $&ton2 + 8n
let t4 = $&ton2 + $&tper/2 - 1n
meas tran ihigh avg i(vhighcm) from=$&t1 to=$&t2
meas tran ilow avg i(vlowcm) from=$&t1 to=$&t2
meas tran ip1 avg i(vsp) from=$&t1 to=$&t2
meas tran in1 avg i(vsn) from=$&t1 to=$&t2
meas tran ip0 avg i(vsp) from=$&t3 to=$&t4
meas tran in0 avg i(vsn) from=$&t3 to=$&t4

* d = 1 pulls p to vrefn and n to vrefp, d = 0 the other way
let ratio_p_d1 = ip1/ilow
let ratio_n_d1 = in1/ihigh
let ratio_p_d0 = ip0/ihigh
let ratio_n_d0 = in0/ilow
echo "ratio_p_d1 = $&ratio_p_d1"
echo "ratio_n_d1 = $&ratio_n_d1"
echo "ratio_p_d0 = $&ratio_p_d0"
echo "ratio_n_d0 = $&ratio_n_d0"
let worst = ratio_p_d1
if abs(ratio_n_d1 - 1) > abs(worst - 1)
  let worst = ratio_n_d1
end
if abs(ratio_p_d0 - 1) > abs(worst - 1)
  let worst = ratio_p_d0
end
if abs(ratio_n_d0 - 1) > abs(worst - 1)
  let worst = ratio_n_d0
end
echo "current_ratio = $&worst"
let r_unit_kohm = 0.4/ihigh/1000
echo "r_unit_kohm = $&r_unit_kohm"

* Pulse width at half the on-current, as loop_delay takes it at the
* midpoint of xp and xn. The width further from rzw's is printed.
let tds1 = $&ton1 - 1n
let tde1 = $&ton1 + $&tper/2 - 1n
let tds2 = $&ton2 - 1n
let tde2 = $&ton2 + $&tper/2 - 1n
let hp1 = ip1/2
let hn1 = in1/2
let hp0 = ip0/2
let hn0 = in0/2
meas tran sp1 when i(vsp)=$&hp1 fall=1 td=$&tds1
meas tran ep1 when i(vsp)=$&hp1 rise=1 td=$&tde1
meas tran sn1 when i(vsn)=$&hn1 rise=1 td=$&tds1
meas tran en1 when i(vsn)=$&hn1 fall=1 td=$&tde1
meas tran sp0 when i(vsp)=$&hp0 rise=1 td=$&tds2
meas tran ep0 when i(vsp)=$&hp0 fall=1 td=$&tde2
meas tran sn0 when i(vsn)=$&hn0 fall=1 td=$&tds2
meas tran en0 when i(vsn)=$&hn0 rise=1 td=$&tde2
let ideal = $&tper/2*1e9
let width = (ep1 - sp1)*1e9
let other = (en1 - sn1)*1e9
if abs(other - ideal) > abs(width - ideal)
  let width = other
end
let other = (ep0 - sp0)*1e9
if abs(other - ideal) > abs(width - ideal)
  let width = other
end
let other = (en0 - sn0)*1e9
if abs(other - ideal) > abs(width - ideal)
  let width = other
end
echo "pulse_width_ns = $&width"
echo "rzw_width_ns = $&ideal"
.endc
.end
