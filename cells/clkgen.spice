.subckt clkgen clk p1 p1d p1db p2 p2d p2db vdd vss

* clock input
xin clk clkb vdd vss clkgen_inv
xbuf clkb clki vdd vss clkgen_inv

* phase 1 runs while clk is high, phase 2 while it is low
xph1 clkb busy2 p1 p1d p1db busy1 vdd vss clkgen_phase
xph2 clki busy1 p2 p2d p2db busy2 vdd vss clkgen_phase

* wire load
cw_clkb clkb vss 2f
cw_clki clki vss 2f
cw_busy1 busy1 vss 5f
cw_busy2 busy2 vss 5f
.ends clkgen

* one phase, started when stop and other are both low
.subckt clkgen_phase stop other p pd pdb busy vdd vss

* top-plate phase
xstart stop other start vdd vss clkgen_nor
xpre start pb vdd vss clkgen_inv
xpn p pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel holds the fall near 1.3 ns at ff_hot
xpp p pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 2.4 ns rise into 0.13 pF at ss_cold

* delayed phase, high from the rise of p until 5 ns after its fall
* the offset is an rc driven from p itself, so it counts from the real edge of p
xrlate p late vss sky130_fd_pr__res_high_po_0p35 l=75 $ 75 kohm, sets the 5.6 ns offset at tt
xclate late vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, small so that charging it costs little
xsense late lateb vdd vss clkgen_sense
xhold pb lateb held vdd vss clkgen_nand
xmid held heldb vdd vss clkgen_inv
xdn pd heldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpn, a little longer for the lighter load
xdp pd heldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ 2.3 ns rise into 0.15 pF at ss_cold
xagain heldb heldbb vdd vss clkgen_inv
xdbn pdb heldbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.6 ns fall into 0.35 pF at tt
xdbp pdb heldbb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.2 ns rise into 0.35 pF at ss_cold

* non-overlap
* busy follows pdb, which switches last, so the other phase waits until every switch here is open
xrguard pdb guard vss sky130_fd_pr__res_high_po_0p35 l=270 $ 270 kohm, sets the 10 ns gap at tt
xcguard guard vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ same as xclate
xbusy guard busy vdd vss clkgen_sense

* wire load
cw_start start vss 1f
cw_pb pb vss 2f
cw_late late vss 3f
cw_lateb lateb vss 1f
cw_held held vss 1f
cw_heldb heldb vss 2f
cw_heldbb heldbb vss 2f
cw_guard guard vss 3f
.ends clkgen_phase

.subckt clkgen_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for mobility
.ends clkgen_inv

* inverter on a slow rc ramp
.subckt clkgen_sense a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crossover current during the ramp
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xn, twice the width
.ends clkgen_sense

.subckt clkgen_nor a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpa stack a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair is slow but drives one small gate
xpb y b stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xpa
cw_stack stack vss 0.5f
.ends clkgen_nor

.subckt clkgen_nand a b y vdd vss
xna y a stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xna
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
cw_stack stack vss 0.5f
.ends clkgen_nand
