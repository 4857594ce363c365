source /opt/signoff/sdc.tcl

set period 1562.5
set asynchronous [get_ports {rst_n range_request}]
set outputs [get_ports {range ready}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs
set_max_transition 1.5 [current_design]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# budgets
set outside [at_mean_arrival clk]
set_input_delay {*}$outside 0 $asynchronous
set_output_delay {*}$outside -max 10 $outputs
set_output_delay {*}$outside -min 0 $outputs

# rst_n and range_request change at any phase of clk and each meets a two-flip-flop
# synchroniser, so only the delay into it is bounded and hold is not checked
set_max_delay -ignore_clock_latency -from $asynchronous 10
set_false_path -hold -from $asynchronous
