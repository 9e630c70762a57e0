int1 input-referred noise, DAC in its zero state

vdd vdd 0 {vdd}
vrst rst 0 0
xbias ib1 ib2 0 vdd 0 bias

* references
vcm vcms 0 {vcm}
rcm vcms vcm 50
ccm vcm 0 100n
vrefp vrefps 0 {vrefp}
rrefp vrefps vrefp 50
crefp vrefp 0 100n
vrefn vrefns 0 {vrefn}
rrefn vrefns vrefn 50
crefn vrefn 0 100n

* differential input around vcm
vin vd 0 dc 0 ac 1
ep vinps vcm vd 0 0.5
en vinns vcm vd 0 -0.5
rvip vinps vinp 50
rvin vinns vinn 50

xdut vinp vinn s1p s1n s1p s1n o1p o1n cm1 cm1 vcm rst 0 ib1 vdd 0 int1
* RZ DAC in its zero state, stage 2 sampling (held in reset for a DC path)
xdac 0 vdd 0 vrefp vrefn vcm s1p s1n vdd 0 rzdac
xstage2 o1p o1n s2p s2n s2p s2n o2p o2n cm2 cm2 vcm vdd 0 vdd 0 vdd 0 0 vdd 0 vdd ib2 vdd 0 int2

* DC point of the integrator
rdcp s1p o1n 100G noisy=0
rdcn s1n o1p 100G noisy=0

.control
op
noise v(o1p, o1n) vin dec 50 10 160k
setplot noise2
let noise_uv = 1e6 * inoise_total
echo "noise_uv = $&noise_uv"
* the same to the bands of R = 128 and 256
noise v(o1p, o1n) vin dec 50 10 80k
setplot noise4
let noise_80k_uv = 1e6 * inoise_total
echo "noise_80k_uv = $&noise_80k_uv"
noise v(o1p, o1n) vin dec 50 10 40k
setplot noise6
let noise_40k_uv = 1e6 * inoise_total
echo "noise_40k_uv = $&noise_40k_uv"
.endc
.end
