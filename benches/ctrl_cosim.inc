* ctrl from rtl/ctrl.sv through d_cosim, behind the kit-cell netlist's ports
* Each output ramp is the kit cells' 10 to 90 % time at tt over 0.8, from ctrl_cells into the
* same load, and the delays put each output about 0.9 ns after the clock, as the kit's. The
* bridges drive with no series resistance. Their ramps already carry the kit's edge into this
* load, and a resistor would slow it a second time, while between edges a gate's few kilohms
* hold a node of gate capacitance as firmly as the bridge. They draw nothing from vdd.
.subckt ctrl clk rst_n range_request range ready vdd vss
aread [%vd(range_request vss) %vd(rst_n vss) %vd(clk vss)] [request release clock] ctrl_threshold
alogic [request release clock] [synchronised flag] ctrl_logic
arange [synchronised] [%vd(range vss)] ctrl_range_edges
aready [flag] [%vd(ready vss)] ctrl_ready_edges

.model ctrl_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model ctrl_logic d_cosim simulation="$ROOT/build/ctrl_cosim/ctrl_cosim.so" delay=0.4n
.model ctrl_range_edges dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.55n t_fall=0.3n
.model ctrl_ready_edges dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.26n t_fall=0.21n
.ends ctrl
