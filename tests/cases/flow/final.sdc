###############################################################################
# Created by write_sdc
###############################################################################
current_design lynrow_logic_top
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 15.6250 [get_ports {clk}]
set_clock_uncertainty 0.1000 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {q[1]}]
set_input_delay 3.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {q[1]}]
...
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
