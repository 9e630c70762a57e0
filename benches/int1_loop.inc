* int1 loop-gain runs, shared by int1_loop and int1_alone

* C1 leaves v1 without a DC path, so a mismatch offset rails o1 in the op.
* Each copy gets a servo that feeds v1 back into s1 through a 0.16 Hz pole,
* as the modulator's loop would hold it. The nominal figures do not move.
.subckt v1hold s1p s1n o1p o1n
ev sense 0 o1p o1n 1
rv sense slow 1
cv slow 0 1
gp s1p 0 slow 0 0.1m
gn 0 s1n slow 0 0.1m
.ends v1hold

vdd vdd 0 {vdd}
vrst rst 0 0

* ugbw: loop broken at a1, main integrator
vcmu vcmsu 0 {vcm}
rcmu vcmsu vcmu 50
ccmu vcmu 0 100n
rvipu vcmu vinpu 50
rvinu vcmu vinnu 50
xu vinpu vinnu s1pu s1nu a1pu a1nu o1pu o1nu cmu cmu vcmu rst 0 ibu vdd 0 int1
xholdu s1pu s1nu o1pu o1nu v1hold
xsuru s1pu s1nu o1pu o1nu ibu vcmu vdd surroundings
* The DC loop closes through 1 kH (6 Mohm at 1 kHz against 13 kohm at s1).
* With 1 GH the sweep turned erratic above 100 MHz, so keep it moderate.
lpu s1pu dpu 1k
lnu s1nu dnu 1k
vapu a1pu dpu dc 0 ac 0.5
vanu a1nu dnu dc 0 ac -0.5

* ugbw: second integrator whose gates load the main s1
vcmw vcmsw 0 {vcm}
rcmw vcmsw vcmw 50
ccmw vcmw 0 100n
rvipw vcmw vinpw 50
rvinw vcmw vinnw 50
xw vinpw vinnw s1pw s1nw a1pw a1nw o1pw o1nw cmw cmw vcmw rst 0 ibw vdd 0 int1
xholdw s1pw s1nw o1pw o1nw v1hold
xsurw s1pw s1nw o1pw o1nw ibw vcmw vdd surroundings
lpw s1pw a1pw 1k
lnw s1nw a1nw 1k
ckpw s1pu a1pw 1
cknw s1nu a1nw 1

* dm: Tian injection at a1/s1
vcmd vcmsd 0 {vcm}
rcmd vcmsd vcmd 50
ccmd vcmd 0 100n
rvipd vcmd vinpd 50
rvind vcmd vinnd 50
xd vinpd vinnd s1pd s1nd a1pd a1nd o1pd o1nd cmd cmd vcmd rst 0 ibd vdd 0 int1
xholdd s1pd s1nd o1pd o1nd v1hold
xsurd s1pd s1nd o1pd o1nd ibd vcmd vdd surroundings
vtp a1pd s1pd dc 0 ac 0.5
vtn a1nd s1nd dc 0 ac -0.5
itp 0 s1pd dc 0 ac 0
itn 0 s1nd dc 0 ac 0

* cm: Tian injection at cm1o/cm1i
vcmc vcmsc 0 {vcm}
rcmc vcmsc vcmc 50
ccmc vcmc 0 100n
rvipc vcmc vinpc 50
rvinc vcmc vinnc 50
xc vinpc vinnc s1pc s1nc s1pc s1nc o1pc o1nc cmoc cmic vcmc rst 0 ibc vdd 0 int1
xholdc s1pc s1nc o1pc o1nc v1hold
xsurc s1pc s1nc o1pc o1nc ibc vcmc vdd surroundings
vtc cmic cmoc dc 0 ac 1
itc 0 cmoc dc 0 ac 0

.control
save v(o1pu) v(o1nu) v(a1pu) v(a1nu) v(s1pd) v(s1nd) v(a1pd) v(a1nd) i(vtp) i(vtn) v(cmoc) v(cmic) i(vtc) v(o1pc) v(o1nc) v(o1pd) v(o1nd)
op
let out_cm = (v(o1pd) + v(o1nd))/2
echo "out_cm_v = $&out_cm"
let v1_op = 1e3 * (v(o1pd) - v(o1nd))
echo "v1_op_mv = $&v1_op"

* voltage injection, with the ugbw source
ac dec 20 1k 10g
let vo = v(o1pu) - v(o1nu)
let va = v(a1pu) - v(a1nu)
wrdata ugbw.dat vo va
let gain = vdb(vo) - vdb(va)
meas ac dc_gain_db find gain at=1k
let vx = v(s1pd) - v(s1nd)
let vy = v(a1pd) - v(a1nd)
wrdata dm_v.dat vx vy
let vx = v(cmoc)
let vy = v(cmic)
wrdata cm_v.dat vx vy

* current injection
alter vapu ac = 0
alter vanu ac = 0
alter vtp ac = 0
alter vtn ac = 0
alter vtc ac = 0
alter itp ac = 0.5
alter itn ac = -0.5
alter itc ac = 1
ac dec 20 1k 10g
let iv = i(vtn) - i(vtp)
wrdata dm_i.dat iv
let iv = -i(vtc)
wrdata cm_i.dat iv
.endc
