linear two-stage OTA macro in a feedback loop, known answer for the loop bench measurements
* The element values are mirrored in tests/test_loop_macro.py, which solves the same circuit.
.param gm1=2m r1=200k c1=50f gm2=4m r2=50k c2=1p cc=3p rf=20k rin=60k

* loop closed, Tian injection between the return node x and the amplifier input y
G1 0 n1 y 0 {gm1}
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 out 0 n1 0 {gm2}
R2 out 0 {r2}
C2 out 0 {c2}
Cc n1 out {cc}
Rf out x {rf}
Vt y x dc 0 ac 1
It 0 x dc 0 ac 0
Rin y 0 {rin}

* loop broken at y: the amplifier input driven, the return node terminated like y
G1b 0 n1b yb 0 {gm1}
R1b n1b 0 {r1}
C1b n1b 0 {c1}
G2b outb 0 n1b 0 {gm2}
R2b outb 0 {r2}
C2b outb 0 {c2}
Ccb n1b outb {cc}
Rfb outb xb {rf}
Rinb xb 0 {rin}
Vdrive yb 0 dc 0 ac 1

.control
ac dec 20 1k 10g
wrdata dm_v.dat v(x) v(y)
wrdata ugbw.dat v(outb) v(yb)
alter vt acmag=0
alter it acmag=1
ac dec 20 1k 10g
let iv = -i(vt)
wrdata dm_i.dat iv
.endc
.end
