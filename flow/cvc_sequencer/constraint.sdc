current_design cvc_sequencer

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
# Applies to cell and net delays, on data and clock paths, at every corner.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Each output drives one kit buffer ahead of its level shifter.
set_load 0.01 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set host_inputs [get_ports {rst_n slow}]
set_input_delay {*}$outside -max 20 $host_inputs
set_input_delay {*}$outside -min 0 $host_inputs
# The 20 ns output budget is the switch cells' delay limit (level shifter and driver) at the slow corner.
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
