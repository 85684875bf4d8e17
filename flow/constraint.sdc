current_design sinc3

set clock_period 78.125
set io_share 0.2

create_clock -name clk -period $clock_period [get_ports clk]

# INPUTS AND OUTPUTS
# The least input delay is 0: din's hold is checked as if the comparator's bit changed at the clock edge,
# with none of its clock-to-output delay. rst_n's recovery and removal are timed like din, so its
# release must come from a register on the same clock.
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {$clock_period * $io_share}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay [expr {$clock_period * $io_share}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
