current_design wake_seq

# CLOCK
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS AND OUTPUTS
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports fuse*]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {bias_en trim* ready low_gain}]
set_load 0.01 [all_outputs]

# en is asynchronous to clk. Its release is timed by the two-stage synchroniser, and
# the gated registers see no clock edge until en_sync is high, so no path from it is timed.
set_false_path -from [get_ports en]

# gain_low is asynchronous to clk and enters through its own two-stage synchroniser.
set_false_path -from [get_ports gain_low]
