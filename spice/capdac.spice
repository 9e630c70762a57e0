* SKYCID stage-2 capacitive DAC

.subckt capdac dec decb p1 p1b p2 p2b vrefp vrefn vcm s2p s2n vdd vss

* reference select, p2 gated
xnr1n g1 p2b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum logic
xnr1m g1 decb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum logic
xnr1p g1x p2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair of a nor
xnr1q g1 decb g1x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair of a nor
xna1n g2x p2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ series pair of a nand
xna1m g2 decb g2x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ series pair of a nand
xna1p g2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xna1q g2 decb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xna2n g3x p2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ series pair of a nand
xna2m g3 dec g3x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ series pair of a nand
xna2p g3 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xna2q g3 dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xnr2n g4 p2b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum logic
xnr2m g4 dec vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum logic
xnr2p g4x p2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair of a nor
xnr2q g4 dec g4x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair of a nor

* s2p side, vrefn when dec = 1
xbnp bp g1 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron 0.75 kohm at slow_cold
xbpp bp g2 vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Ron 2.3 kohm at slow_cold
xbcpn bp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Ron 8.4 kohm at slow_cold, 100 fF in p1
xbcpp bp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ with the nmos
xtcpn tp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Ron 8.4 kohm at slow_cold, 100 fF in p1
xtcpp tp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ with the nmos
xtspn tp p2 s2p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Ron 4.2 kohm at slow_cold, in the loop
xtspp tp p2b s2p vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ with the nmos
xcdp tp bp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cd2 100 fF, one unit

* s2n side, vrefp when dec = 1
xbnn bn g4 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron 0.75 kohm at slow_cold
xbpn bn g3 vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Ron 2.3 kohm at slow_cold
xbcnn bn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Ron 8.4 kohm at slow_cold, 100 fF in p1
xbcnp bn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ with the nmos
xtcnn tn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Ron 8.4 kohm at slow_cold, 100 fF in p1
xtcnp tn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ with the nmos
xtsnn tn p2 s2n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Ron 4.2 kohm at slow_cold, in the loop
xtsnp tn p2b s2n vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ with the nmos
xcdn tn bn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cd2 100 fF, one unit
.ends capdac
