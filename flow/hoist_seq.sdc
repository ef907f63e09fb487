current_design hoist_seq

# 400 ns is 25% faster than the fastest bench clock (2 MHz). Inputs from the bench
# settle by half a period and the level shifters take the outputs a quarter period
# ahead of the next edge.
set period 400.0
set input_max_share 0.5
set input_min_share 0.05
set output_max_share 0.25

create_clock -name clk -period $period [get_ports clk]

# Ports
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 $outputs
set_input_delay -clock clk -max [expr {$input_max_share * $period}] $inputs
set_input_delay -clock clk -min [expr {$input_min_share * $period}] $inputs
set_output_delay -clock clk -max [expr {$output_max_share * $period}] $outputs
set_output_delay -clock clk -min 0 $outputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
