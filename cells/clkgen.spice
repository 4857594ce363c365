.subckt clkgen clk p1 p1d p1db p2 p2d p2db vdd vss

* clock input
xin clk clkb vdd vss clkgen_inv

* phase 1 runs while clk is high, phase 2 while it is low
xph1 clk idle2 p1 p1d p1db idle1 vdd vss clkgen_phase
xph2 clkb idle1 p2 p2d p2db idle2 vdd vss clkgen_phase

* wire load
cw_clkb clkb vss 2f
cw_idle1 idle1 vss 5f
cw_idle2 idle2 vss 5f
.ends clkgen

* one phase, on while run is high and the other phase is idle
.subckt clkgen_phase run other p pd pdb idle vdd vss

* top-plate phase
* the pull-downs end in poly resistors because a bare nfet fall varies almost threefold from ss
* at 85 C and 1.62 V to ff at -40 C and 1.98 V
* the pull-downs are l=0.18, widened to keep their drive, because the l=0.15 nfet needs twice the
* newton iterations at ff and -40 C and pushed the clock bench past 200 time points a cycle
xstart run other pb vdd vss clkgen_nand
xpn pfall pb vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.18 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ strong, so that xrpn sets the fall
xrpn p pfall vss sky130_fd_pr__res_high_po_0p35 l=3.0 $ 3 kohm, 2.0 to 2.4 ns fall into the drawn network
xpp p pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.18 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 1.1 ns rise at ff_hot, 2.3 ns at ss_cold; l=0.18 as for the pull-downs

* delayed phase, high from the rise of p until about 5 ns after its fall
* the offset is an rc driven from p itself, so it counts from the real edge of p
xrlate p late vss sky130_fd_pr__res_high_po_0p35 l=65 $ 65 kohm, sets the 5.6 ns offset at tt
xclate late vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, small so that charging it costs little
* late is pulled up as soon as the phase starts, so only its fall is timed
xlateset late pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fills xclate in well under 1 ns
xsense late lateb vdd vss clkgen_sense
xhold pb lateb held vdd vss clkgen_nand
xdbn pdbfall held vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, so that xrpdbn sets the fall
xrpdbn pdb pdbfall vss sky130_fd_pr__res_high_po_0p35 l=3.2 $ 3.2 kohm, 2.2 to 2.4 ns fall into the drawn network's pfet gates
xdbp pdb held vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.18 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 1.4 ns rise at ff_hot, 2.8 ns at ss_cold
xmid held heldb vdd vss clkgen_inv
xdn pdfall heldb vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.18 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same as xpn
xrpdn pd pdfall vss sky130_fd_pr__res_high_po_0p35 l=3.4 $ 3.4 kohm, 2.2 to 2.8 ns fall into the drawn network
xdp pd heldb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.3 ns rise at ff_hot, 2.7 ns at ss_cold

* non-overlap
* idle is timed from pd, which turns off together with pdb, so the other phase waits until every
* switch here is open
xrguard pd guard vss sky130_fd_pr__res_high_po_0p35 l=160 $ 160 kohm, sets the 11 ns gap at tt
xcguard guard vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ same as xclate
xguardset guard heldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xlateset
xidle guard idle vdd vss clkgen_sense

* wire load
cw_pb pb vss 3f
cw_pfall pfall vss 1f
cw_late late vss 3f
cw_lateb lateb vss 1f
cw_held held vss 3f
cw_pdbfall pdbfall vss 1f
cw_heldb heldb vss 3f
cw_pdfall pdfall vss 1f
cw_guard guard vss 3f
.ends clkgen_phase

.subckt clkgen_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, l=0.2 halves the leakage at ff_hot
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for mobility
.ends clkgen_inv

* inverter on a slow rc ramp
.subckt clkgen_sense a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits the crossover current during the ramp
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for mobility
.ends clkgen_sense

.subckt clkgen_nand a b y vdd vss
xna y a stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in clkgen_inv
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in clkgen_inv
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in clkgen_inv
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in clkgen_inv
cw_stack stack vss 0.5f
.ends clkgen_nand
