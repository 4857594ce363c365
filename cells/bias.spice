.subckt bias ibias range ib1 ib2 ib3 vdd vss

* cascode gate drop
* the input current always flows through both segments, so the drop stays near 0.18 v in either range
xr1 ibias rmid vss sky130_fd_pr__res_high_po_0p35 l=90 $ 90 kohm, half the drop
xr2 rmid mirror vss sky130_fd_pr__res_high_po_0p35 l=90 $ same as xr1

* reference leg, always on
xmc0 mirror ibias tail0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves tail0 near 0.3 v, above vdsat of xmb0
xmb0 tail0 mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long unit for matching and output resistance

* narrow range legs
xms1 mirror rangeb leg1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, still on with mirror at 0.68 v and 1.62 v supply
xmc1 leg1 ibias tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmc0
xmb1 tail1 mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmb0
xms2 mirror rangeb leg2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xms1
xmc2 leg2 ibias tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmc0
xmb2 tail2 mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmb0
xms3 mirror rangeb leg3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xms1
xmc3 leg3 ibias tail3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmc0
xmb3 tail3 mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmb0

* range inverter
xmpi rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives three switch gates
xmni rangeb range vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives three switch gates

* outputs
xmco1 ib1 ibias otail1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmc0
xmbo1 otail1 mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmb0
xmco2 ib2 ibias otail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmc0
xmbo2 otail2 mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmb0
xmco3 ib3 ibias otail3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmc0
xmbo3 otail3 mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmb0

* wire load
cw_ibias ibias vss 5f
cw_rmid rmid vss 2f
cw_mirror mirror vss 10f
cw_tail0 tail0 vss 2f
cw_tail1 tail1 vss 2f
cw_tail2 tail2 vss 2f
cw_tail3 tail3 vss 2f
cw_leg1 leg1 vss 2f
cw_leg2 leg2 vss 2f
cw_leg3 leg3 vss 2f
cw_range range vss 5f
cw_rangeb rangeb vss 5f
cw_otail1 otail1 vss 2f
cw_otail2 otail2 vss 2f
cw_otail3 otail3 vss 2f
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_ib3 ib3 vss 20f
cw_vdd vdd vss 10f
.ends bias
