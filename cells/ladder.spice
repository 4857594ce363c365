* third-order elliptic switched-capacitor ladder, fc = fs/32
.subckt ladder inp inn outp outn clk range rst_n ready ibias vdd vss

* shared blocks; the range pin reaches the bias only through the synchroniser of ctrl
xctrl clk rst_n range range_sync ready vdd vss ctrl
xclk clk p1 p1d p1db p2 p2d p2db vdd vss clkgen
xbias ibias range_sync ib1 ib2 ib3 vdd vss bias
xref vdd vss vcmo vcmi vref

* op-amps: 1 and 3 integrate on p1, 2 on p2; each shares its cmfb charge in its hold phase
xo1 g1p g1n u1p u1n u1p u1n ib1 vcmo p1d p1db p2d p2db vdd vss ota
xo2 g2p g2n u2p u2n u2p u2n ib2 vcmo p2d p2db p1d p1db vdd vss ota
xo3 g3p g3n outp outn outp outn ib3 vcmo p1d p1db p2d p2db vdd vss ota

* capacitors and switches
xcore inp inn g1p g1n u1p u1n g2p g2n u2p u2n g3p g3n outp outn p1 p1d p1db p2 p2d p2db vcmo vcmi vdd vss ladder_core

* estimated wire loads
cw_p1 p1 vss 50f
cw_p1d p1d vss 50f
cw_p1db p1db vss 50f
cw_p2 p2 vss 50f
cw_p2d p2d vss 50f
cw_p2db p2db vss 50f
cw_vcmo vcmo vss 50f
cw_vcmi vcmi vss 50f
cw_range_sync range_sync vss 10f
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_ib3 ib3 vss 20f
.ends

* the three integrators around the op-amps, apart so that loop benches can
* break each op-amp's loop
.subckt ladder_core inp inn g1p g1n u1p u1n g2p g2n u2p u2n g3p g3n outp outn p1 p1d p1db p2 p2d p2db vcmo vcmi vdd vss

* integrating capacitors, top plate on the summing node
xci1p g1n u1p ladder_ci1
xci1n g1p u1n ladder_ci1
xci2p g2n u2p ladder_ci2
xci2n g2p u2n ladder_ci2
xci3p g3n outp ladder_ci3
xci3n g3p outn ladder_ci3

* C2 of the prototype, unswitched between integrators 1 and 3
xcc13p g1n outn ladder_cc13
xcc13n g1p outp ladder_cc13
xcc31p g3n u1n ladder_cc31
xcc31n g3p u1p ladder_cc31

* integrator 1: input, termination (delayed) and feedback from integrator 2
xbinp inn vcmo g1n rinp linp p1 p1d p1db p2 p2d p2db vcmi vdd vss ladder_branch
xbinn inp vcmo g1p rinn linn p1 p1d p1db p2 p2d p2db vcmi vdd vss ladder_branch
xcinp rinp linp ladder_cin
xcinn rinn linn ladder_cin
xbd1p vcmo u1n g1n rd1p ld1p p1 p1d p1db p2 p2d p2db vcmi vdd vss ladder_branch
xbd1n vcmo u1p g1p rd1n ld1n p1 p1d p1db p2 p2d p2db vcmi vdd vss ladder_branch
xcd1p rd1p ld1p ladder_cd1
xcd1n rd1n ld1n ladder_cd1
xb21p u2p vcmo g1n r21p l21p p1 p1d p1db p2 p2d p2db vcmi vdd vss ladder_branch
xb21n u2n vcmo g1p r21n l21n p1 p1d p1db p2 p2d p2db vcmi vdd vss ladder_branch
xc21p r21p l21p ladder_c21
xc21n r21n l21n ladder_c21

* integrator 2, on p2
xb12p u1n vcmo g2n r12p l12p p2 p2d p2db p1 p1d p1db vcmi vdd vss ladder_branch
xb12n u1p vcmo g2p r12n l12n p2 p2d p2db p1 p1d p1db vcmi vdd vss ladder_branch
xc12p r12p l12p ladder_c12
xc12n r12n l12n ladder_c12
xb32p outp vcmo g2n r32p l32p p2 p2d p2db p1 p1d p1db vcmi vdd vss ladder_branch
xb32n outn vcmo g2p r32n l32n p2 p2d p2db p1 p1d p1db vcmi vdd vss ladder_branch
xc32p r32p l32p ladder_c32
xc32n r32n l32n ladder_c32

* integrator 3: feedforward from integrator 2 and termination (delayed)
xb23p u2n vcmo g3n r23p l23p p1 p1d p1db p2 p2d p2db vcmi vdd vss ladder_branch
xb23n u2p vcmo g3p r23n l23n p1 p1d p1db p2 p2d p2db vcmi vdd vss ladder_branch
xc23p r23p l23p ladder_c23
xc23n r23n l23n ladder_c23
xbd3p vcmo outn g3n rd3p ld3p p1 p1d p1db p2 p2d p2db vcmi vdd vss ladder_branch
xbd3n vcmo outp g3p rd3n ld3n p1 p1d p1db p2 p2d p2db vcmi vdd vss ladder_branch
xcd3p rd3p ld3p ladder_cd3
xcd3n rd3n ld3n ladder_cd3

* estimated wire loads
cw_g1p g1p vss 10f
cw_g1n g1n vss 10f
cw_g2p g2p vss 10f
cw_g2n g2n vss 10f
cw_g3p g3p vss 10f
cw_g3n g3n vss 10f
cw_u1p u1p vss 20f
cw_u1n u1n vss 20f
cw_u2p u2p vss 20f
cw_u2n u2n vss 20f
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_rinp rinp vss 3f
cw_rinn rinn vss 3f
cw_linp linp vss 15f
cw_linn linn vss 15f
cw_rd1p rd1p vss 3f
cw_rd1n rd1n vss 3f
cw_ld1p ld1p vss 12f
cw_ld1n ld1n vss 12f
cw_r21p r21p vss 3f
cw_r21n r21n vss 3f
cw_l21p l21p vss 15f
cw_l21n l21n vss 15f
cw_r12p r12p vss 3f
cw_r12n r12n vss 3f
cw_l12p l12p vss 12f
cw_l12n l12n vss 12f
cw_r32p r32p vss 3f
cw_r32n r32n vss 3f
cw_l32p l32p vss 9f
cw_l32n l32n vss 9f
cw_r23p r23p vss 3f
cw_r23n r23n vss 3f
cw_l23p l23p vss 15f
cw_l23n l23n vss 15f
cw_rd3p rd3p vss 3f
cw_rd3n rd3n vss 3f
cw_ld3p ld3p vss 9f
cw_ld3n ld3n vss 9f
.ends

* one switched branch: the left (bottom) plate sees la in phase a and lb in
* phase b, the right (top) plate the summing node g in phase a and vcmi in
* phase b; la = signal, lb = vcmo is an undelayed branch, the swap a delayed one
.subckt ladder_branch la lb g r l ca cad cadb cb cbd cbdb vcmi vdd vss
xtan l cad la vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 3 kohm with the pfet, 3 ns into 1 pF
xtap l cadb la vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for the lower hole mobility
xtbn l cbd lb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbp l cbdb lb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa r ca g vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near vcmi an nfet alone has 1.1 V of overdrive at ss 1.62 V
xsb r cb vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* begin of the capacitor arrays generated by model/ladder_caps.py
.subckt ladder_ci1 top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu5 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu6 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu7 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu8 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu9 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu10 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu11 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu12 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu13 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu14 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu15 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu16 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu17 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu18 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu19 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu20 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu21 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu22 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu23 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu24 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu25 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu26 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu27 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu28 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu29 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt ladder_cin top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt ladder_cd1 top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt ladder_c21 top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt ladder_cc13 top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt ladder_ci2 top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu5 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu6 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu7 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu8 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu9 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu10 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu11 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu12 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu13 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu14 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu15 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu16 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu17 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu18 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt ladder_c12 top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt ladder_c32 top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt ladder_ci3 top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu5 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu6 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu7 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu8 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu9 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu10 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu11 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu12 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu13 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu14 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu15 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu16 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu17 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu18 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu19 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu20 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt ladder_c23 top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt ladder_cd3 top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt ladder_cc31 top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
* end of the generated capacitor arrays
