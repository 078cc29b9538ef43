current_design lo_ctrl

# CLOCKS
# clk is the reference divided by 4, and fb4 the feedback divided by 4, equal to it in lock.
set clk_period 11.428
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name fb4 -period $clk_period [get_ports fb4]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# CLOCK CROSSING
# The domains meet only through two-flop synchronisers and a count that is read while it stands
# still, so their phase is free. The crossing keeps a bound of one period, so that the count is
# settled in fewer cycles than the handshake gives it, and has no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb4] $clk_period
set_max_delay -ignore_clock_latency -from [get_clocks fb4] -to [get_clocks clk] $clk_period
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb4]
set_false_path -hold -from [get_clocks fb4] -to [get_clocks clk]

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
