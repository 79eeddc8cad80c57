current_design yermod_digital

# CLOCK
set period 390.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# BOUNDARY
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.0 [current_design]

# PORT BUDGETS
# The delays count from the registers' mean clock arrival once the tree is built, so the flow
# sources this file again after clock tree synthesis with ::clock_tree_built set.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
# The replica's comparator fires at the falling edge, so DOUT changes only in the second half
# of the clock and is given the later budget.
set_input_delay {*}$outside -max [expr {0.75 * $period}] [get_ports decision]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
