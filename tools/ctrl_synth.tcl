# yosys -p "tcl tools/ctrl_synth.tcl OUTDIR": rtl/ctrl.sv onto a few sky130_fd_sc_hd cells at tt
set out [lindex $argv 0]
if {$out eq ""} { error "usage: tcl tools/ctrl_synth.tcl OUTDIR" }
file mkdir $out

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set prefix sky130_fd_sc_hd__
set logic_cells {inv_1 buf_1 nand2_1 nor2_1 xnor2_1 a21oi_1 o21ai_0}

# every other cell of the library is kept out of the mapping
set handle [open $liberty]
set text [read $handle]
close $handle
set dont_use {}
foreach {match name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $text] {
    if {[string range $name [string length $prefix] end] ni $logic_cells} {
        lappend dont_use -dont_use $name
    }
}
if {[llength $dont_use] < 100} { error "read too few cells from $liberty" }

# mapping
yosys read_liberty -lib $liberty
yosys read_slang rtl/ctrl.sv
yosys synth -top ctrl -flatten
yosys dfflibmap -liberty $liberty
yosys opt_clean
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean

# the clk pin's 2 ns edge is beyond the cells' 1.5 ns transition limit, so one buffer
# drives every flip-flop, as the clock tree of the routed block does
yosys setattr -set clkbuf_sink 1 =${prefix}dfrtp_1/w:CLK =${prefix}dfstp_1/w:CLK
yosys clkbufmap -buf ${prefix}clkbuf_2 X:A

# netlists
yosys check -assert
yosys tee -o $out/ctrl_gates.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/ctrl_gates.v
yosys write_json $out/ctrl_gates.json
