* OTA1 linear range: slow ramp of the gate difference, loop broken at a1

* A DC sweep here falls back to gmin stepping at every point (about 1 s each
* with the extracted int1): with the common-mode loop closed, Newton does not
* converge from the previous point. A slow ramp up and down keeps v1 within
* a few mV of its DC value instead.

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

vdd vdd 0 {vdd}
vrst rst 0 0
vcm vcms 0 {vcm}
rcm vcms vcm 50
ccm vcm 0 100n
rvip vcm vinp 50
rvin vcm vinn 50

* gates: a1n at vcm, a1p ramped about it
vgate gates vcm pwl(0 0 @RAMP_PWL@)
ra1p gates a1p 50
ra1n vcm a1n 50
xdut vinp vinn s1p s1n a1p a1n o1p o1n cm1 cm1 vcm rst 0 ib1 vdd 0 int1
xsur s1p s1n o1p o1n ib1 vcm vdd surroundings

.control
save v(o1p) v(o1n) v(a1p) v(a1n)
tran @STEP@ @STOP@ 0 @STEP@
let vd = v(a1p) - v(a1n)
let v1 = v(o1p) - v(o1n)
wrdata ota1_range.dat vd v1
.endc
