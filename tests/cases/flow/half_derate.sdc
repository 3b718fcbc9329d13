###############################################################################
# Created by write_sdc
###############################################################################
current_design trim_search
create_clock -name clk -period 5.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0250
set_max_fanout 8.0000 [current_design]
