.subckt vref vdd vss vcmo vcmi

* divider, about 2 ua at 1.8 v
* res_high_po_0p35 measured 995 ohm per um of length plus 960 ohm for both heads (tt, 27 c)
* both halves hold four segments and 448 um of body, so vcmo does not move with the head resistance
xrt1 vdd top1 vss sky130_fd_pr__res_high_po_0p35 l=112 $ 112.4 kohm
xrt2 top1 top2 vss sky130_fd_pr__res_high_po_0p35 l=112 $ same as xrt1
xrt3 top2 top3 vss sky130_fd_pr__res_high_po_0p35 l=112 $ same as xrt1
xrt4 top3 vcmo vss sky130_fd_pr__res_high_po_0p35 l=112 $ same as xrt1
xrm1 vcmo mid1 vss sky130_fd_pr__res_high_po_0p35 l=98.44 $ 0.22 of the string with xrm2
xrm2 mid1 vcmi vss sky130_fd_pr__res_high_po_0p35 l=98.44 $ same as xrm1
xrb1 vcmi bot1 vss sky130_fd_pr__res_high_po_0p35 l=125.56 $ 0.28 of the string with xrb2, heads included
xrb2 bot1 vss vss sky130_fd_pr__res_high_po_0p35 l=125.56 $ same as xrb1

* vcmo decoupling
xco1 vss vcmo vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt stays inverted at 0.81 v, 2.4 pf each
xco2 vss vcmo vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same as xco1
xco3 vss vcmo vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same as xco1
xco4 vss vcmo vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same as xco1

* vcmi decoupling, referred to vdd because an nfet is not inverted at 0.45 v
xci1 vdd vcmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt, 1.17 v source-gate at 1.62 v, 2.3 pf each
xci2 vdd vcmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same as xci1

* wire load
cw_vcmo vcmo vss 20f
cw_vcmi vcmi vss 20f
cw_top1 top1 vss 2f
cw_top2 top2 vss 2f
cw_top3 top3 vss 2f
cw_mid1 mid1 vss 2f
cw_bot1 bot1 vss 2f
cw_vdd vdd vss 10f
.ends vref
