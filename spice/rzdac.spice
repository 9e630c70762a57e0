* SKYCID return-to-zero resistive DAC

.subckt dac_inv a y vdd vss wn=1 wp=3
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1 $ sized per instance
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1 $ 3x NMOS for slow_cold pull-up
.ends

.subckt dac_nand2 a b y vdd vss wn=2 wp=3
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1 $ 2x for series stack
XMN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1 $ 2x for series stack
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1 $ matches inverter pull-up
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1 $ matches inverter pull-up
.ends

.subckt rzdac d db rzw vrefp vrefn vcm s1p s1n vdd vss

* Switch decode
Xga rzw d selpa vdd vss dac_nand2 wn=4 wp=6
Xgb rzw db selpb vdd vss dac_nand2 wn=4 wp=6
Xgc rzw rzwb vdd vss dac_inv wn=3 wp=9
Xgd rzwb rzwd vdd vss dac_inv wn=8 wp=24 $ drives 1 pF of vcm switch gates
Xge selpa refnp vdd vss dac_inv wn=1 wp=3
Xgf selpb refnn vdd vss dac_inv wn=1 wp=3

* p side: d = 1 pulls to vrefn
XMNP xp refnp vrefn vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=37.16 ps=37.16 nf=2 $ Ron 106 ohm at slow_cold -40 C, 130 ohm at 85 C
XMPP xp selpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 ad=12.18 as=12.18 pd=85.74 ps=85.74 nf=4 $ Ron 112 ohm at slow_cold -40 C, 132 ohm at 85 C
XMCNP xp rzwb vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=41.16 ps=41.16 nf=2 $ body effect leaves it off at slow_cold, helps elsewhere
XMCPP xp rzwd vcm vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=29.0 as=29.0 pd=202.9 ps=202.9 nf=8 $ TG Ron 152 ohm at slow_cold -40 C, 97 ohm at 85 C
XRP xp s1p vss sky130_fd_pr__res_high_po w=1.41 l=85.7 $ Rdac 20.0 kohm at tt
Cxp xp vss 10f $ wire load estimate

* n side: d = 1 pulls to vrefp
XMNN xn refnn vrefn vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=37.16 ps=37.16 nf=2 $ Ron 106 ohm at slow_cold -40 C, 130 ohm at 85 C
XMPN xn selpa vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 ad=12.18 as=12.18 pd=85.74 ps=85.74 nf=4 $ Ron 112 ohm at slow_cold -40 C, 132 ohm at 85 C
XMCNN xn rzwb vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=41.16 ps=41.16 nf=2 $ body effect leaves it off at slow_cold, helps elsewhere
XMCPN xn rzwd vcm vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=29.0 as=29.0 pd=202.9 ps=202.9 nf=8 $ TG Ron 152 ohm at slow_cold -40 C, 97 ohm at 85 C
XRN xn s1n vss sky130_fd_pr__res_high_po w=1.41 l=85.7 $ Rdac 20.0 kohm at tt
Cxn xn vss 10f $ wire load estimate
.ends
