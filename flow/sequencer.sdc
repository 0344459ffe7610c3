current_design sequencer

set clk_period 100

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The four controls each drive a level shifter, whose input is about 20 fF of gate.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.025 [get_ports {en rst_csa wake rst_sh}]
set_load 0.010 [get_ports ready]

# PORT DELAYS
# PD and RST_N assert asynchronously and are released through the synchroniser, but the chip
# drives them from its own clock domain, so they are bounded like any other input.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 1 $inputs
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
