int1 loop gain, differential and common-mode margins

* Each copy of int1 sits in its own surroundings: its bias, the RZ DAC in its
* zero state on s1, and stage 2 in its sampling phase (held in reset so that
* its summing nodes have a DC path) on o1.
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

.include benches/int1_loop.inc
.end
