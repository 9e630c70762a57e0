* SKYCID return-to-zero resistive DAC

.subckt rzdac d db rzw vrefp vrefn vcm s1p s1n vdd vss

* Switch decode, written out flat. The two inverters on rzw are drawn as one
* finger in each half of the layout, so they have two fingers here.
XGAN1 selpa rzw nga vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=2 $ 2x for series stack, sized for the switch gate's edge
XGAN2 nga d vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=2 $ 2x for series stack, sized for the switch gate's edge
XGAP1 selpa rzw vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.18 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1 $ matches inverter pull-up
XGAP2 selpa d vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.18 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1 $ matches inverter pull-up
XGBN1 selpb rzw ngb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=2 $ 2x for series stack, sized for the switch gate's edge
XGBN2 ngb db vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=2 $ 2x for series stack, sized for the switch gate's edge
XGBP1 selpb rzw vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.18 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1 $ matches inverter pull-up
XGBP2 selpb db vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.18 ad=2.088 as=2.088 pd=14.98 ps=14.98 nf=1 $ matches inverter pull-up
XGCN rzwb rzw vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=2 $ one finger per half
XGCP rzwb rzw vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.18 ad=3.132 as=3.132 pd=22.18 ps=22.18 nf=2 $ 3.6x NMOS for slow_cold pull-up; L = 0.18 leaks 15x less than 0.15 at fast_hot
XGDN rzwd rzwb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=2 $ drives 1 pF of vcm switch gates
XGDP rzwd rzwb vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.18 ad=8.352 as=8.352 pd=58.18 ps=58.18 nf=4 $ drives 1 pF of vcm switch gates
XGEN refnp selpa vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives the 18 um NMOS switch; sized so that both sides of the pulse start together
XGEP refnp selpa vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.18 ad=3.132 as=3.132 pd=22.18 ps=22.18 nf=2 $ drives the 18 um NMOS switch; sized so that both sides of the pulse start together; L = 0.18 leaks 15x less than 0.15 at fast_hot
XGFN refnn selpb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives the 18 um NMOS switch; sized so that both sides of the pulse start together
XGFP refnn selpb vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.18 ad=3.132 as=3.132 pd=22.18 ps=22.18 nf=2 $ drives the 18 um NMOS switch; sized so that both sides of the pulse start together; L = 0.18 leaks 15x less than 0.15 at fast_hot

* p side: d = 1 pulls to vrefn
XMNP xp refnp vrefn vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=37.16 ps=37.16 nf=4 $ Ron 106 ohm at slow_cold -40 C, 130 ohm at 85 C
XMPP xp selpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 ad=12.18 as=12.18 pd=85.74 ps=85.74 nf=8 $ Ron 112 ohm at slow_cold -40 C, 132 ohm at 85 C
XMCNP xp rzwb vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=41.16 ps=41.16 nf=4 $ body effect leaves it off at slow_cold, helps elsewhere
XMCPP xp rzwd vcm vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=29.0 as=29.0 pd=202.9 ps=202.9 nf=16 $ TG Ron 152 ohm at slow_cold -40 C, 97 ohm at 85 C
XRP xp s1p vss sky130_fd_pr__res_high_po w=1.41 l=85.7 $ Rdac 20.0 kohm at tt

* n side: d = 1 pulls to vrefp
XMNN xn refnn vrefn vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=37.16 ps=37.16 nf=4 $ Ron 106 ohm at slow_cold -40 C, 130 ohm at 85 C
XMPN xn selpa vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 ad=12.18 as=12.18 pd=85.74 ps=85.74 nf=8 $ Ron 112 ohm at slow_cold -40 C, 132 ohm at 85 C
XMCNN xn rzwb vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=41.16 ps=41.16 nf=4 $ body effect leaves it off at slow_cold, helps elsewhere
XMCPN xn rzwd vcm vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=29.0 as=29.0 pd=202.9 ps=202.9 nf=16 $ TG Ron 152 ohm at slow_cold -40 C, 97 ohm at 85 C
XRN xn s1n vss sky130_fd_pr__res_high_po w=1.41 l=85.7 $ Rdac 20.0 kohm at tt
.ends
