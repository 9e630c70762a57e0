* int1 input-referred noise with the RZ DAC in its zero state

vdd vdd 0 {vdd}
vrst rst 0 0
xbias ib1 ib2 0 vdd 0 bias

vcm vcms 0 {vcm}
rcm vcms vcm 50
ccm vcm 0 100n
vrefp vrefps 0 {vrefp}
rrefp vrefps vrefp 50
crefp vrefp 0 100n
vrefn vrefns 0 {vrefn}
rrefn vrefns vrefn 50
crefn vrefn 0 100n

* differential input about vcm
vin vd 0 dc 0 ac 1
ep vinps vcm vd 0 0.5
en vinns vcm vd 0 -0.5
rvip vinps vinp 50
rvin vinns vinn 50

xdut vinp vinn s1p s1n s1p s1n o1p o1n cm1 cm1 vcm rst 0 ib1 vdd 0 int1
* stage 2 sampling, held in reset for a DC path
xdac 0 vdd 0 vrefp vrefn vcm s1p s1n vdd 0 rzdac
xstage2 o1p o1n s2p s2n s2p s2n o2p o2n cm2 cm2 vcm vdd 0 vdd 0 vdd 0 0 vdd 0 vdd ib2 vdd 0 int2

* DC point of the integrator, noiseless
rdcp s1p o1n 100G noisy=0
rdcn s1n o1p 100G noisy=0

* integrated to each band edge fs/(2R), R = 64, 128 and 256
.control
op
noise v(o1p, o1n) vin dec 50 @BAND_LOW@ @BAND_160K@
setplot noise2
let noise_rms_160k = inoise_total
print noise_rms_160k
noise v(o1p, o1n) vin dec 50 @BAND_LOW@ @BAND_80K@
setplot noise4
let noise_rms_80k = inoise_total
print noise_rms_80k
noise v(o1p, o1n) vin dec 50 @BAND_LOW@ @BAND_40K@
setplot noise6
let noise_rms_40k = inoise_total
print noise_rms_40k
.endc
