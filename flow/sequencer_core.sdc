current_design sequencer_core

set clk_period 100

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# released and init_pending come from the always-on block's flops, and the outputs feed its gates.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -pin Q [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# PORT DELAYS
# A budget between the two blocks; the run across both blocks times the joined paths.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 10 $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 30 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
