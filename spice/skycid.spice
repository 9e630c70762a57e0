* SKYCID modulator top level
.subckt skycid vinp vinn clk rst pd vrefp vrefn vcm bs vdd vss
xbias ib1 ib2 pd vdd vss bias
xint1 vinp vinn s1p s1n s1p s1n o1p o1n cm1 cm1 vcm rsti pd ib1 vdd vss int1
xrzdac bs db rzw vrefp vrefn vcm s1p s1n vdd vss rzdac
xint2 o1p o1n s2p s2n s2p s2n o2p o2n cm2 cm2 vcm rsti pd p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd vss int2
xcapdac dec decb p1 p1b p2 p2b vrefp vrefn vcm s2p s2n vdd vss capdac
xcomparator o2p o2n clk rst pd dec decb bs db rzw rsti vdd vss comparator
xclockgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clockgen
.ends skycid
