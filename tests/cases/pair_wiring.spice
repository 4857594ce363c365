* wiring capacitors of a made-up op-amp extraction, in the form that signoff extract writes
.subckt ota inp inn an ap bn bp outp outn zp zn senp senn vdd vss
Cw0 inp vss 10e-15
Cw1 inn vss 9.9e-15
Cw2 inp an 1e-15
Cw3 inn ap 1e-15
Cw4 an vdd 20e-15
Cw5 ap vdd 22e-15
Cw6 bn vss 5e-15
Cw7 bp vss 5e-15
Cw8 outp vss 50e-15
Cw9 outn vss 50e-15
Cw10 zp vss 30e-15
Cw11 zn vss 30e-15
Cw12 senp vss 8e-15
Cw13 senn vss 8e-15
.ends
