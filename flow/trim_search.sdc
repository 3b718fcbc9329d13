current_design trim_search

# CLOCK
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# PORT BUDGETS
# Inputs and outputs get 30% of the period outside the block, counted from the mean clock
# arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set io_delay [expr {0.3 * $clk_period}]
set system_inputs [get_ports {rst_n sys_*}]
set_input_delay {*}$outside -max $io_delay $system_inputs
set_input_delay {*}$outside -min 0 $system_inputs
set_output_delay {*}$outside -max $io_delay [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# READ DATA FROM THE MACRO
set access 4.5
set_input_delay {*}$outside -max [expr {$clk_period - $io_delay + $access}] [get_ports mem_q*]
set_input_delay {*}$outside -min 0 [get_ports mem_q*]
# Q answers the address that this block drives, so it settles at most the period less mem_a's
# output delay plus the 4.5 ns access after the launching edge, and the search samples it two
# clocks (WaitCycles) later. Q keeps the old word until the address moves, so hold is checked
# at the launching edge.
set_multicycle_path -setup 2 -from [get_ports mem_q*]
set_multicycle_path -hold 1 -from [get_ports mem_q*]
