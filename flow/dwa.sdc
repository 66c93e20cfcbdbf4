current_design dwa

# CLOCK
create_clock -name clk_logic -period 500 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk_logic]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVE AND LOAD
# Each output crosses the unit array to its latch driver, so the load is mostly wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# INPUTS
# CODE, RST_N and the test pins change on the falling CLK edge, which comes 214 to 238 ns
# after CLKL because the clock generator delays CLKL by 12 to 36 ns. The maximum leaves
# 60 ns for the pads and the bench.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk_logic -max 300 $inputs
set_input_delay -clock clk_logic -min 200 $inputs

# OUTPUTS
# The latch drivers open with PH1, at least 217 ns after CLKL, and close before the next
# CLKL edge. That allows 283 ns of output delay, rounded up to 300 ns, and the minimum of 0
# asks only that an output holds until the edge. HOLD, which changes once after each reset,
# takes the same delays.
set_output_delay -clock clk_logic -max 300 [all_outputs]
set_output_delay -clock clk_logic -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
