* int2 in phase p2 with its loop broken at a2, shared by int2_loop and int2_alone
.param tclk=48.828125n
.param tr=0.2n
.param trel={10.5*tclk+1n}

* supply and common mode
vdd vdd 0 {vdd}
vcm vcms 0 {vcm}
rcm vcms vcm 50
ccm vcm 0 100n

* stage-1 outputs
vo1p o1ps 0 {vcm+2m}
ro1p o1ps o1p 50
vo1n o1ns 0 {vcm-2m}
ro1n o1ns o1n 50

* phases, dc values are the p2 state
vp1e p1es 0 dc 0 pulse({vdd} 0 1.0n {tr} {tr} {0.5*tclk+0.6n} {tclk})
vp1eb p1ebs 0 dc {vdd} pulse(0 {vdd} 1.0n {tr} {tr} {0.5*tclk+0.6n} {tclk})
vp1 p1s 0 dc 0 pulse({vdd} 0 1.3n {tr} {tr} {0.5*tclk+0.3n} {tclk})
vp1b p1bs 0 dc {vdd} pulse(0 {vdd} 1.3n {tr} {tr} {0.5*tclk+0.3n} {tclk})
vp2e p2es 0 dc {vdd} pulse(0 {vdd} 1.8n {tr} {tr} {0.5*tclk-1.0n} {tclk})
vp2eb p2ebs 0 dc 0 pulse({vdd} 0 1.8n {tr} {tr} {0.5*tclk-1.0n} {tclk})
vp2 p2s 0 dc {vdd} pulse(0 {vdd} 1.8n {tr} {tr} {0.5*tclk-0.7n} {tclk})
vp2b p2bs 0 dc 0 pulse({vdd} 0 1.8n {tr} {tr} {0.5*tclk-0.7n} {tclk})
rp1e p1es p1e 50
rp1eb p1ebs p1eb 50
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2e p2es p2e 50
rp2eb p2ebs p2eb 50
rp2 p2s p2 50
rp2b p2bs p2b 50

* reset released on a falling edge
vrst rsts 0 dc 0 pwl(0 {vdd} {trel} {vdd} {trel+tr} 0)
rrst rsts rst 50

xdut o1p o1n s2p s2n a2p a2n o2p o2n cm2o cm2i vcm rst 0 p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd 0 int2

* loop breaks
vtp a2p s2p dc 0 ac 0
vtn a2n s2n dc 0 ac 0
itp 0 s2p dc 0 ac 0
itn 0 s2n dc 0 ac 0
vtc cm2i cm2o dc 0 ac 0
itc 0 cm2o dc 0 ac 0

* operating point holds
rhp s2p hp 1g
vhp hp 0 dc {vcm}
rhn s2n hn 1g
vhn hn 0 dc {vcm}
rhc cm2o hc 1g
vhc hc 0 dc 0.6

.control
save v(o2p) v(o2n) v(s2p) v(s2n) v(a2p) v(a2n) v(cm2o) v(cm2i) i(vtp) i(vtn) i(vtc) v(p2) v(rst)
let tstop = 40.5 * 48.828125e-9 + 0.5e-9
tran 0.1n $&tstop 0 0.5n
let last = length(time) - 1
let s2p_end = v(s2p)[last]
let s2n_end = v(s2n)[last]
let cm2o_end = v(cm2o)[last]
let settled_cm = (v(o2p)[last] + v(o2n)[last]) / 2
let v2_end = v(o2p)[last] - v(o2n)[last]
echo "settled_cm_v = $&settled_cm"
echo "settled v2 $&v2_end s2 $&s2p_end $&s2n_end cm2o $&cm2o_end"

* The op sees the p2 state with the CMFB frozen, and OTA2's open common-mode
* gain of about 400 turns a few mV of difference on cm2i (leakage through the
* holds, comparator kickback in the transient) into a rail. So the s2 holds
* are set to their settled values, the cm2o hold is found by bisection so
* that the output CM lands on its settled value, the s2 holds are trimmed
* for leakage, and the two steps are repeated. Values that must outlive an
* op go through strings, because each op opens a new plot.
alter vhp dc = s2p_end
alter vhn dc = s2n_end
let lo = cm2o_end - 0.15
let hi = cm2o_end + 0.15
set low = "$&lo"
set high = "$&hi"
repeat 3
  repeat 24
    let mid = ($low + $high) / 2
    set middle = "$&mid"
    alter vhc dc = $middle
    op
    let ocm = (v(o2p) + v(o2n)) / 2
    if ocm > tran1.settled_cm
      set low = "$middle"
    else
      set high = "$middle"
    end
  end
  repeat 3
    op
    let hp = @vhp[dc] + tran1.s2p_end - v(s2p)
    let hn = @vhn[dc] + tran1.s2n_end - v(s2n)
    alter vhp dc = hp
    alter vhn dc = hn
  end
  let lo = $low - 0.02
  let hi = $high + 0.02
  set low = "$&lo"
  set high = "$&hi"
end
let mid = ($low + $high) / 2
alter vhc dc = mid
op
let out_cm = (v(o2p) + v(o2n)) / 2
let v2_op = v(o2p) - v(o2n)
let cm2o_shift = 1e3 * (v(cm2o) - tran1.cm2o_end)
echo "out_cm_v = $&out_cm"
echo "cm2o_shift_mv = $&cm2o_shift"

* differential loop
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 20 1k 10g
let vx = v(s2p) - v(s2n)
let vy = v(a2p) - v(a2n)
wrdata dm_v.dat vx vy
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 180
ac dec 20 1k 10g
let iv = i(vtn) - i(vtp)
wrdata dm_i.dat iv
alter @itp[acmag] = 0
alter @itn[acmag] = 0

* common-mode loop
alter @vtc[acmag] = 1
ac dec 20 1k 10g
let vx = v(cm2o)
let vy = v(cm2i)
wrdata cm_v.dat vx vy
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 20 1k 10g
let iv = -i(vtc)
wrdata cm_i.dat iv
.endc
