* Rin and C1 of int1, Rdac of the RZ DAC, summing nodes held at vcm

vdd vdd 0 {vdd}
vrst rst 0 0
vcm vcms 0 {vcm}
rcm vcms vcm 50
ccm vcm 0 100n
vrefp vrefps 0 {vrefp}
rrefp vrefps vrefp 50
crefp vrefp 0 100n
vrefn vrefns 0 {vrefn}
rrefn vrefns vrefn 50
crefn vrefn 0 100n

* int1: 0.4 V differential input, a1 at vcm, o1 held with an AC drive on o1n
xbias ib1 ib2 0 vdd 0 bias
vinp vinps 0 {vcm + 0.2}
rinp vinps vinp 50
vinn vinns 0 {vcm - 0.2}
rinn vinns vinn 50
vo1p o1ps 0 dc {vcm}
ro1p o1ps o1p 50
vo1n o1ns 0 dc {vcm} ac 1
ro1n o1ns o1n 50
xint1 vinp vinn s1p s1n vcm vcm o1p o1n cm1 cm1 vcm rst 0 ib1 vdd 0 int1
vsp s1p vcm 0
vsn s1n vcm 0

* RZ DAC in its on state with d = 1
vdon dons 0 {vdd}
rdon dons don 50
vdbon dbons 0 0
rdbon dbons dbon 50
vrzon rzons 0 {vdd}
rrzon rzons rzon 50
xdacon don dbon rzon vrefp vrefn vcm s1pon s1non vdd 0 rzdac
vonp s1pon vcm 0
vonn s1non vcm 0

* RZ DAC in its zero state, summing nodes 50 mV either side of vcm
vdz dzs 0 0
rdz dzs dz 50
vdbz dbzs 0 {vdd}
rdbz dbzs dbz 50
vrzz rzzs 0 0
rrzz rzzs rzz 50
xdacz dz dbz rzz vrefp vrefn vcm s1pz s1nz vdd 0 rzdac
vzp s1pz vcm 50m
vzn s1nz vcm -50m

.control
op
let vinp = v(vinp)
let vinn = v(vinn)
let s1p = v(s1p)
let s1n = v(s1n)
let i_rin_p = i(vsp)
let i_rin_n = i(vsn)
let i_on_p = i(vonp)
let i_on_n = i(vonn)
let zero_s1p = v(s1pz)
let zero_s1n = v(s1nz)
let i_zero_p = i(vzp)
let i_zero_n = i(vzn)
print vinp vinn s1p s1n i_rin_p i_rin_n
print i_on_p i_on_n zero_s1p zero_s1n i_zero_p i_zero_n

ac lin 1 1meg 1meg
let ratio = i(vsp) / v(o1n)
let c1_frequency = real(frequency)
let c1_admittance_real = real(ratio)
let c1_admittance_imag = imag(ratio)
print c1_frequency c1_admittance_real c1_admittance_imag
.endc
