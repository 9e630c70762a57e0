* SKYCID comparator, decision flip-flop, RZ window and reset synchroniser

* Each gate size has its own subcircuit with plain numbers, so that the
* layout's fingers merge back into it. PMOS over 3.6 um are folded.

.subckt cmp_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1 $ sized per variant
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.34 l=0.18 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 nf=1 $ 3.6x NMOS for slow_cold pull-up at L = 0.18, which leaks 15x less than 0.15 at fast_hot
.ends

.subckt cmp_inv_m a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ sized per variant
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78 nf=1 $ 3.6x NMOS for slow_cold pull-up at L = 0.18, which leaks 15x less than 0.15 at fast_hot
.ends

.subckt cmp_inv_cs a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ sized per variant
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 3x NMOS for slow_cold pull-up; L = 0.15: this edge sets the latch's kickback into o2, which stage 2's DAC gain sees
.ends

.subckt cmp_inv_l a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ sized per variant
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16 nf=2 $ 3x NMOS for slow_cold pull-up; L = 0.15: this edge sets the latch's kickback into o2, which stage 2's DAC gain sees
.ends

.subckt cmp_inv_xl a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16 nf=2 $ sized per variant
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.18 ad=3.132 as=3.132 pd=23.34 ps=23.34 nf=3 $ 3.6x NMOS for slow_cold pull-up at L = 0.18, which leaks 15x less than 0.15 at fast_hot
.ends

.subckt cmp_nand2 a b y vdd vss
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1 $ 2x for series stack
XMN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1 $ 2x for series stack
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.34 l=0.18 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 nf=1 $ matches inverter pull-up
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2.34 l=0.18 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 nf=1 $ matches inverter pull-up
.ends

.subckt cmp_nand3 a b c y vdd vss
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 nf=1 $ 3x for series stack
XMN2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 nf=1 $ 3x for series stack
XMN3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 nf=1 $ 3x for series stack
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.34 l=0.18 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 nf=1 $ matches inverter pull-up
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2.34 l=0.18 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 nf=1 $ matches inverter pull-up
XMP3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=2.34 l=0.18 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 nf=1 $ matches inverter pull-up
.ends

.subckt cmp_nor2 a b y vdd vss
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1 $ matches inverter pull-down
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1 $ matches inverter pull-down
XMP1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=4.68 l=0.18 ad=1.357 as=1.357 pd=10.52 ps=10.52 nf=2 $ 2x for series stack
XMP2 y b n1 vdd sky130_fd_pr__pfet_01v8 w=4.68 l=0.18 ad=1.357 as=1.357 pd=10.52 ps=10.52 nf=2 $ 2x for series stack
.ends

.subckt cmp_nor2_m a b y vdd vss
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches inverter pull-down
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches inverter pull-down
XMP1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16 nf=2 $ 2x for series stack; L = 0.15: this edge sets the latch's kickback into o2, which stage 2's DAC gain sees
XMP2 y b n1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16 nf=2 $ 2x for series stack; L = 0.15: this edge sets the latch's kickback into o2, which stage 2's DAC gain sees
.ends

.subckt cmp_nor2_l a b y vdd vss
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches inverter pull-down
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches inverter pull-down
XMP1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.18 ad=3.132 as=3.132 pd=23.34 ps=23.34 nf=3 $ 2x for series stack
XMP2 y b n1 vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.18 ad=3.132 as=3.132 pd=23.34 ps=23.34 nf=3 $ 2x for series stack
.ends

.subckt cmp_nor2_xl a b y vdd vss
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches inverter pull-down
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches inverter pull-down
XMP1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.18 ad=4.176 as=4.176 pd=31.12 ps=31.12 nf=4 $ 2x for series stack
XMP2 y b n1 vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.18 ad=4.176 as=4.176 pd=31.12 ps=31.12 nf=4 $ 2x for series stack
.ends

.subckt cmp_tg a y gn gp vdd vss
XMN a gn y vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1 $ drives one gate input
XMP a gp y vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.18 ad=0.4524 as=0.4524 pd=3.7 ps=3.7 nf=1 $ drives one gate input
.ends

* Falling-edge flip-flop, cleared while rst is high
.subckt cmp_dffr dat ck ckb rst rstb q qb vdd vss
Xtm dat ma ck ckb vdd vss cmp_tg
Xm1 ma rstb mb vdd vss cmp_nand2
Xm2 mb mf vdd vss cmp_inv
Xtmf mf ma ckb ck vdd vss cmp_tg
Xts mb sa ckb ck vdd vss cmp_tg
Xs1 sa rst q vdd vss cmp_nor2
Xs2 q qb vdd vss cmp_inv
Xtsf qb sa ck ckb vdd vss cmp_tg
.ends

* Falling-edge flip-flop, set while rst is high
.subckt cmp_dffs dat ck ckb rst rstb q vdd vss
Xtm dat ma ck ckb vdd vss cmp_tg
Xm1 ma rst mb vdd vss cmp_nor2
Xm2 mb mf vdd vss cmp_inv
Xtmf mf ma ckb ck vdd vss cmp_tg
Xts mb sa ckb ck vdd vss cmp_tg
Xs1 sa rstb q vdd vss cmp_nand2
Xs2 q qb vdd vss cmp_inv
Xtsf qb sa ck ckb vdd vss cmp_tg
.ends

.subckt comparator o2p o2n clk rst pd dec decb d db rzw rsti vdd vss

* StrongARM clock, held off during reset
* pd gates the clock in the first gate of each clock input, so nothing
* behind it toggles in power-down.
Xcs0 pd clk clks vdd vss cmp_nor2_m $ pd gate, drives like the inverter it replaces
Xcs1 clks rsti cka vdd vss cmp_nor2_m
Xcs2 cka ckab vdd vss cmp_inv_cs
Xcs3 ckab cksa vdd vss cmp_inv_l

* StrongARM
XMT tail cksa vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=2 $ tail, decides in under 1 ns at slow_cold
XM1 xp o2p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=2 $ input pair, L = 0.3 for matching, offset is shaped by the loop
XM2 xn o2n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=2 $ input pair, L = 0.3 for matching, offset is shaped by the loop
XM3 outa outb xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ latch gain
XM4 outb outa xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ latch gain
XM5 outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ latch gain
XM6 outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ latch gain
XM7 outa cksa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ precharge within the low half
XM8 outb cksa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ precharge within the low half
XM9 xp cksa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ precharge within the low half
XM10 xn cksa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ precharge within the low half

* Buffer the StrongARM outputs. Driven straight, the latch loaded each side
* by its state and gave more than 0.5 mV of hysteresis.
Xba1 outa outab vdd vss cmp_inv
Xba2 outab outad vdd vss cmp_inv
Xbb1 outb outbb vdd vss cmp_inv
Xbb2 outbb outbd vdd vss cmp_inv

* SR latch, cleared during reset
Xsr1 outad decbi vdd deci vdd vss cmp_nand3
Xsr2 outbd deci rstib decbi vdd vss cmp_nand3
Xdo1 decbi dec vdd vss cmp_inv_m
Xdo2 deci decb vdd vss cmp_inv_m

* Flip-flop clocks, shared with the rzw replica
Xck1 pd clk ckbf vdd vss cmp_nor2_l $ pd gate, pull-up sized to keep rzw 60 ps behind db at fast_hot
Xck2 ckbf ckf vdd vss cmp_inv_m

* Decision flip-flop
Xff dec ckf ckbf rsti rstib q qb vdd vss cmp_dffr
Xq1 q qx vdd vss cmp_inv
Xq2 qx d vdd vss cmp_inv_m
Xqb1 qb qbx vdd vss cmp_inv
Xqb2 qbx db vdd vss cmp_inv_m

* rzw replica of the clock-to-db path. Two extra inverters put rzw 60 ps
* behind db at fast_hot -40 C (20 ps without them), so the DAC never shows
* the old decision.
Xrt ckf rx vdd vss vdd vss cmp_tg
Xr1 rx vss rn vdd vss cmp_nor2
Xr2 rn rnb vdd vss cmp_inv
Xr5 rnb rd1 vdd vss cmp_inv
Xr6 rd1 rd2 vdd vss cmp_inv
Xr3 rd2 rpx vdd vss cmp_inv
Xr4 rpx rpre vdd vss cmp_inv_m

* Keep rzw low until the first decision after release. The latch opens only
* while both clk and the replica are high, so rz moves while rzw is held low,
* and it closes before the delayed rsti can fall at the releasing edge.
Xze1 ckf rpre zenb vdd vss cmp_nand2
Xze2 zenb zen vdd vss cmp_inv
Xzd rstib rsd vdd vss cmp_inv
Xzt rsd zla zen zenb vdd vss cmp_tg
Xz1 zla rsti rzb vdd vss cmp_nor2
Xz2 rzb rz vdd vss cmp_inv
Xztf rz zla zenb zen vdd vss cmp_tg
Xrw rpre rz rzw vdd vss cmp_nor2_xl

* Reset synchroniser
* pd sets both stages asynchronously, so rsti rises whatever rst and the
* frozen clock do.
Xrs0 pd rst rstrb vdd vss cmp_nor2 $ pd overrides rst
Xrsa rstrb rsta vdd vss cmp_inv $ minimum logic
Xrs1 vss ckf ckbf rsta rstrb s1 vdd vss cmp_dffs
Xrs2 s1 ckf ckbf rsta rstrb s2 vdd vss cmp_dffs
Xro1 s2 s2b vdd vss cmp_inv_m
Xro2 s2b rsti vdd vss cmp_inv_xl
Xro3 rsti rstib vdd vss cmp_inv
.ends
