SKYCID dc accuracy and power, +-0.4 FS, transistor level
.include spice/skycid.spice
.param tclk=48.828125n fs_diff=0.8 level=0.4
.param vdiff={level*fs_diff}
.csparam vlow={vcm-vdiff/2}
.csparam vhigh={vcm+vdiff/2}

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

* input, +0.4 FS first
Vinp vinps 0 {vcm+vdiff/2}
Rinp vinps vinp 50
Vinn vinns 0 {vcm-vdiff/2}
Rinn vinns vinn 50

* clock: rising 50 % points at tclk/2 + 0.1 ns + k tclk
Vclk clks 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
Rclk clks clk 50
Vrst rsts 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
Rrst rsts rst 50

xdut vinp vinn clk rst 0 vrefp vrefn vcm bs vdd 0 skycid

.control
* KLU, device bypass and a 2 ns step ceiling halve the CPU time of the
* extracted int1 (every finger a device). At tt they moved neither mean
* by more than 0.001 FS, nor the power by more than 0.2 %.
option klu
option bypass=1
* The window's last rising edge is at 7.349 us (rsti falls on the falling
* edge at 293 ns, then 16 + 128 clocks), so each run stops 11 ns after it.
save v(bs) v(xdut.rsti) v(clk) v(vrefp) v(vrefn) i(vdd) i(vrefp) i(vrefn) i(vcm)
tran 0.5n 7.36u 0 2n
wrdata dc_pos.dat v(bs) v(xdut.rsti) i(vdd) i(vrefp) i(vrefn) i(vcm) v(vrefp) v(vrefn)
alter vinp dc = vlow
alter vinn dc = vhigh
tran 0.5n 7.36u 0 2n
wrdata dc_neg.dat v(bs) v(xdut.rsti) i(vdd) i(vrefp) i(vrefn) i(vcm) v(vrefp) v(vrefn)
.endc
.end
