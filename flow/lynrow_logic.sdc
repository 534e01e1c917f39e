current_design lynrow_logic_top

set period 15.625

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# reset and wake from chip logic on the same clock
set chip_inputs [get_ports {rst_n wake}]
set_input_delay -clock clk -max [expr {0.3 * $period}] $chip_inputs
set_input_delay -clock clk -min 0.2 $chip_inputs

# The comparators decide on clkc, which is launched at the falling edge, so q is timed from that
# edge. clkc may leave the logic up to clkc_launch after it, its kit buffer adds 0.4 ns and the
# slowest comparator in use settles 1.76 ns after its clock for 1 mV (ss_cold).
set clkc_launch 3.34
set_input_delay -clock clk -clock_fall -max [expr {$clkc_launch + 0.4 + 1.76}] [get_ports {q[*]}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {q[*]}]

# kit buffers of the columns and row drivers
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Give clkc its own output delay, which holds it within clkc_launch of the falling edge with the
# uncertainty taken off, because the input delay of q counts on that.
set_output_delay -clock clk -max [expr {0.5 * $period - $clkc_launch - 0.1}] [get_ports clkc]
