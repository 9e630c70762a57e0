* OTA1 in its integrator, loop broken at a1: v(o1)/v(a1)

* Each int1 has its bias, the RZ DAC in its zero state on s1, and stage 2
* sampling o1 (held in reset for a DC path on its summing nodes).
.subckt surroundings s1p s1n o1p o1n ib1 vcm vdd
vrefp vrefps 0 {vrefp}
rrefp vrefps vrefp 50
crefp vrefp 0 100n
vrefn vrefns 0 {vrefn}
rrefn vrefns vrefn 50
crefn vrefn 0 100n
xbias ib1 ib2 0 vdd 0 bias
xdac 0 vdd 0 vrefp vrefn vcm s1p s1n vdd 0 rzdac
xstage2 o1p o1n s2p s2n s2p s2n o2p o2n cm2 cm2 vcm vdd 0 vdd 0 vdd 0 0 vdd 0 vdd ib2 vdd 0 int2
.ends surroundings

* C1 leaves v1 without a DC path. A 0.16 Hz servo from v1 into s1 holds the
* operating point as the modulator's loop would, and is gone above 10 Hz.
.subckt v1hold s1p s1n o1p o1n
ev sense 0 o1p o1n 1
rv sense slow 1
cv slow 0 1
gp s1p 0 slow 0 0.1m
gn 0 s1n slow 0 0.1m
.ends v1hold

vdd vdd 0 {vdd}
vrst rst 0 0

* measured integrator
vcmu vcmsu 0 {vcm}
rcmu vcmsu vcmu 50
ccmu vcmu 0 100n
rvipu vcmu vinpu 50
rvinu vcmu vinnu 50
xu vinpu vinnu s1pu s1nu a1pu a1nu o1pu o1nu cmu cmu vcmu rst 0 ibu vdd 0 int1
xholdu s1pu s1nu o1pu o1nu v1hold
xsuru s1pu s1nu o1pu o1nu ibu vcmu vdd surroundings
* The DC loop closes through 1 kH, a corner near 2 Hz against s1.
lpu s1pu dpu 1k
lnu s1nu dnu 1k
vapu a1pu dpu dc 0 ac 0.5
vanu a1nu dnu dc 0 ac -0.5

* second integrator, whose gates load the measured s1 as a1 would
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

.control
save v(o1pu) v(o1nu) v(a1pu) v(a1nu)
ac dec 20 100 1g
let vo = v(o1pu) - v(o1nu)
let va = v(a1pu) - v(a1nu)
wrdata ota1_gain.dat vo va
.endc
