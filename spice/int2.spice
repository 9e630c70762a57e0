* SKYCID second integrator

.subckt ota2 inp inn outp outn cmc vbcm ib pd pdb vdd vss

* bias
xmpd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nf=2 $ unit pmos, 10 uA from ib2, long against Vds mismatch
xmpbn vbcm ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nf=2 $ 10 uA into the nmos diode
xmnbn vbcm vbcm vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ unit nmos, Vdsat near 0.08 V
xmpbc vbnc ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nf=2 $ 10 uA into the cascode diode
xmnbc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58 nf=1 $ Vgs a sink Vdsat above the cascode
xmnbp vbpc vbcm vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 10 uA out of the pmos cascode diode
xmpbp vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ Vsg a source Vdsat above the cascode

* input pair and tail
xmt tail vbcm vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=42.9 ps=42.9 nf=5 $ five units, 58 uA at its low Vds
xmip foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=26.32 ps=26.32 nf=4 $ gm 0.49 mS at 29 uA
xmin foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=26.32 ps=26.32 nf=4 $ gm 0.49 mS at 29 uA

* folded branches
xmsp foldp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=198.96 ps=198.96 nf=12 $ six units, 50 uA at its low Vds
xmsn foldn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=198.96 ps=198.96 nf=12 $ six units, 50 uA at its low Vds
xmcp outp vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=66.32 ps=66.32 nf=4 $ 20 uA, long for output resistance
xmcn outn vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=66.32 ps=66.32 nf=4 $ 20 uA, long for output resistance
xmncp outp vbnc sinkp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=34.32 ps=34.32 nf=4 $ 20 uA, long for output resistance
xmncn outn vbnc sinkn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=34.32 ps=34.32 nf=4 $ 20 uA, long for output resistance
xmkp sinkp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16 nf=2 $ 20 uA, whole sink under cmfb control
xmkn sinkn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16 nf=2 $ 20 uA, whole sink under cmfb control

* power-down
* The gate rails go to their off rails. cmc needs no switch of its own,
* since the reset joins cm2o to vbcm.
xmdib ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ pmos gate rail off
xmdbp vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ pmos cascodes off
xmdbn vbcm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ tail and bias sinks off
xmdbc vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ nmos cascodes off
.ends ota2

.subckt int2 o1p o1n s2p s2n a2p a2n o2p o2n cm2o cm2i vcm rst pd p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd vss

xota a2p a2n o2p o2n cm2i vbcm ib2 pd pdb vdd vss ota2

* reset inverter
xmri rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1 $ minimum logic
xmrp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 nf=1 $ minimum logic

* power-down inverter
xmdi pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ drives two minimum gates
xmdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ drives two minimum gates

* sampling capacitors
* Ci2 is crossed like C1, so the s2p side samples o1n to give v2 the sign of v1.
xs1pn o1n p1 cbp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ Ron 5.1 kohm at slow_cold
xs1pp o1n p1b cbp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ with the nmos
xs2pn ctp p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ Ron 5.1 kohm at slow_cold
xs2pp ctp p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ with the nmos
xs3pn cbp p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ Ron 2.5 kohm at slow_cold, in the loop
xs3pp cbp p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ with the nmos
xs4pn ctp p2e s2p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ Ron 2.5 kohm at slow_cold, in the loop
xs4pp ctp p2eb s2p vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ with the nmos
xcs2pa ctp cbp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cs2 200 fF, two 100 fF units
xcs2pb ctp cbp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cs2 200 fF, two 100 fF units

xs1nn o1p p1 cbn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ Ron 5.1 kohm at slow_cold
xs1np o1p p1b cbn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ with the nmos
xs2nn ctn p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ Ron 5.1 kohm at slow_cold
xs2np ctn p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ with the nmos
xs3nn cbn p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ Ron 2.5 kohm at slow_cold, in the loop
xs3np cbn p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ with the nmos
xs4nn ctn p2e s2n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ Ron 2.5 kohm at slow_cold, in the loop
xs4np ctn p2eb s2n vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=21.16 ps=21.16 nf=2 $ with the nmos
xcs2na ctn cbn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cs2 200 fF, two 100 fF units
xcs2nb ctn cbn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cs2 200 fF, two 100 fF units

* integrating capacitors, crossed
xci2pa s2p o2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 400 fF, four 100 fF units
xci2pb s2p o2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 400 fF, four 100 fF units
xci2pc s2p o2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 400 fF, four 100 fF units
xci2pd s2p o2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 400 fF, four 100 fF units
xci2na s2n o2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 400 fF, four 100 fF units
xci2nb s2n o2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 400 fF, four 100 fF units
xci2nc s2n o2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 400 fF, four 100 fF units
xci2nd s2n o2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Ci2 400 fF, four 100 fF units

* reset
xrcpn s2p rst o2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ Ron 12.7 kohm at slow_cold, reset is long
xrcpp s2p rstb o2n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ with the nmos
xrcnn s2n rst o2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ Ron 12.7 kohm at slow_cold, reset is long
xrcnp s2n rstb o2p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ with the nmos
xropn o2p rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ Ron 12.7 kohm at slow_cold, overrides the ota
xropp o2p rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ with the nmos
xronn o2n rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ Ron 12.7 kohm at slow_cold, overrides the ota
xronp o2n rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ with the nmos
xrcmn cm2o rst vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ Ron 25 kohm at slow_cold, presets the cmfb node
xrcmp cm2o rstb vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ with the nmos

* switched-capacitor cmfb
* The refresh capacitors charge to vcm - vbcm in p2 and join the outputs in p1,
* so the integrating phase sees only the fixed 80 fF pair.
xcc2p o2p cm2o sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17 $ 80 fF, 0.7 of cm2o charge against its gates
xcc2n o2n cm2o sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17 $ 80 fF, 0.7 of cm2o charge against its gates
xcrp crop crcp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 $ 40 fF, a third of the error per clock
xcrn cron crcn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 $ 40 fF, a third of the error per clock
xm1opn crop p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ Ron 25 kohm at slow_cold, 30 fF
xm1opp crop p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ with the nmos
xm1cpn crcp p2 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ Ron 25 kohm at slow_cold, 30 fF
xm1cpp crcp p2b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ with the nmos
xm2opn crop p1 o2p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ Ron 25 kohm at slow_cold, 30 fF
xm2opp crop p1b o2p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ with the nmos
xm2cpn crcp p1 cm2o vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ Ron 25 kohm at slow_cold, 30 fF
xm2cpp crcp p1b cm2o vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ with the nmos
xm1onn cron p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ Ron 25 kohm at slow_cold, 30 fF
xm1onp cron p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ with the nmos
xm1cnn crcn p2 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ Ron 25 kohm at slow_cold, 30 fF
xm1cnp crcn p2b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ with the nmos
xm2onn cron p1 o2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ Ron 25 kohm at slow_cold, 30 fF
xm2onp cron p1b o2n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ with the nmos
xm2cnn crcn p1 cm2o vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ Ron 25 kohm at slow_cold, 30 fF
xm2cnp crcn p1b cm2o vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ with the nmos

.ends int2
