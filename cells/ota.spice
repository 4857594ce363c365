* fully differential class-AB miller op-amp with switched-capacitor cmfb;
* the cmfb senses senp and senn, which the level above joins to the outputs
.subckt ota inp inn outp outn senp senn ib vcmo cks cksb ckt cktb vdd vss

* bias from the 1 uA (wide) or 0.25 uA (narrow) pin current
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 0.5 uA per square sets the pfet mirror density
xpn vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 2 uA, four fingers so that its mismatch moves the load current little
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74 $ load reference, density of the loads

* input pair and tail
xpta tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 2 uA, half of the tail on each side of the pair, vsd 0.4 V left at ss 1.62 V
xptb tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matched to xpta
xp1 an inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ weak inversion for gm, l=2 for output resistance at ff_hot, 5 um fingers in two common-centroid rows
xp2 ap inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to xp1

* pair dummies, one at each end of both rows
xdp1 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp2 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp3 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp4 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* first-stage loads, each sinks tail/2 + floating source + cmfb share
xn3 an vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9 $ 4 uA at w/l = 1/2 in 0.5 um fingers, so that its gm and noise current stay low; at w/l = 2 the loads gave 70 % of the white noise
xn4 ap vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9 $ matched to xn3
xdn1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ load-row dummies, one at each end of both rows
xdn2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* class-AB bias stacks
xpns vbn2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA into the nfet stack
xns2 vbn2 vbn2 nmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two fingers at 0.25 uA each, the density of xfna
xns1 nmid nmid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ density of xn5 and xn6
xps1 pmid pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.05 uA per square for headroom at ss 1.62 V
xps2 vbp2 vbp2 pmid pmid sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ own well on its source, no body effect
xnps vbp2 nmid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ plain sink keeps 0.2 V at ss 1.62 V

* floating class-AB current sources, one per side
xpfa bn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 1 uA into the floating pair, which keeps the pole at bn above the narrow-range crossover
xfna bn vbn2 an vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ about 0.4 uA at the density of xns2
xfpa an vbp2 bn bn sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ about 0.6 uA at the density of xps2, own well on bn
xpfb bp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matched to xpfa
xfnb bp vbn2 ap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matched to xfna
xfpb ap vbp2 bp bp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matched to xfpa

* push-pull outputs, about 3.9 uA quiescent at tt
xn5 outp an vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 times xns1
xp5 outp bn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 5 times xps1
xn6 outn ap vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ matched to xn5
xp6 outn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ matched to xp5

* miller compensation with nulling resistors
xrza an zp vss sky130_fd_pr__res_high_po_0p35 l=35 $ about 36 kohm, above 1/gm of the output pair in the narrow range, so the zero lends phase at crossover; more raises the noise bandwidth
xcca zp outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, sets 3 MHz with the input pair gm
xrzb ap zn vss sky130_fd_pr__res_high_po_0p35 l=35
xccb zn outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cmfb: one inversion, control current added into both first-stage outputs
xnc cmd ctrl vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ 1 uA when ctrl equals vbcm, long against the drain-voltage shift from its replica
xpcd cmd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ long, so that the copies below carry its current at their higher drain voltage
xpc1 an cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ all of xnc into each side, so the control moves little to absorb load mismatch
xpc2 ap cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xdc1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror-row dummies, one at each end
xdc2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprep vbcm ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica branch, 0.5 uA
xncr vbcm vbcm vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ density of xnc

* dynamic cmfb: c3 and c4 take vcmo and vbcm on cks and join c1 and c2 on ckt
xc1a ctrl senp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b ctrl senp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1c ctrl senp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2a ctrl senn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2b ctrl senn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2c ctrl senn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3 c3b c3a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4 c4b c4a sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cmfb switches: sample vcmo and vbcm on cks, share with the outputs on ckt
xs3an c3a cks vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, little charge injection
xs3ap c3a cksb vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3bn c3b cks vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3an c3a ckt senp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3ap c3a cktb senp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3bn c3b ckt ctrl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4an c4a cks vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4ap c4a cksb vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4bn c4b cks vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4an c4a ckt senn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4ap c4a cktb senn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4bn c4b ckt ctrl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
