SKYCID -6 dBFS sine, OTA swing and bitstream over 1024 clocks, transistor level
.include spice/skycid.spice
.param tclk=48.828125n fs_diff=0.8 level=0.5
.param vpeak={level*fs_diff/2}

* Three periods in 1024 clocks (60 kHz), so the tone is coherent with the
* record. The post script assumes the same numbers.
.param ftone={3/(1024*tclk)}

* supply and references through 50 ohm, decoupled on the bench side
Vdd vdds 0 {vdd}
Rdd vdds vdd 50m
Vrefp vrefps 0 {vrefp}
Rrefp vrefps vrefp 50
Crefp vrefp 0 100n
Vrefn vrefns 0 {vrefn}
Rrefn vrefns vrefn 50
Crefn vrefn 0 100n
Vcm vcms 0 {vcm}
Rcm vcms vcm 50
Ccm vcm 0 100n

* input, 0.4 V peak differential, phase zero at t = 0
Vinp vinps 0 sin({vcm} {vpeak} {ftone} 0 0 0)
Rinp vinps vinp 50
Vinn vinns 0 sin({vcm} {vpeak} {ftone} 0 0 180)
Rinn vinns vinn 50

* clock: rising 50 % points at tclk/2 + 0.1 ns + k tclk
Vclk clks 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
Rclk clks clk 50
Vrst rsts 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
Rrst rsts rst 50

xdut vinp vinn clk rst 0 vrefp vrefn vcm bs vdd 0 skycid

* rsti falls after edge 5, so the last of 1024 decisions is read before
* edge 1030 (50.32 us). The run leaves room for one edge more.
.control
save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(bs) v(xdut.rsti)
tran 0.5n 50.39u
wrdata sine.dat v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(bs) v(xdut.rsti)
.endc
.end
