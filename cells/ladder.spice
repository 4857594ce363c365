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
