current_design sequencer_always_on

set clk_period 100

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The four controls each drive a level shifter, whose input is about 20 fF of gate. The core's
# outputs come from its flops.
set core_outputs [get_ports {core_en core_rst_csa core_wake core_rst_sh core_ready core_cold_done}]
set chip_inputs [get_ports {pd rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $chip_inputs
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -pin Q $core_outputs
set_load 0.025 [get_ports {en rst_csa wake rst_sh}]
set_load 0.010 [get_ports ready]
set_load 0.005 [get_ports {released init_pending}]

# PORT DELAYS
# PD and RST_N assert asynchronously and are released through the synchroniser, but the chip
# drives them from its own clock domain, so they are bounded like any other input. The paths to and
# from the core have a budget here; the run across both blocks times the joined paths.
set_input_delay -clock clk -max 20 $chip_inputs
set_input_delay -clock clk -min 1 $chip_inputs
set_input_delay -clock clk -max 30 $core_outputs
set_input_delay -clock clk -min 0.5 $core_outputs
set_output_delay -clock clk -max 20 [get_ports {en rst_csa wake rst_sh ready}]
set_output_delay -clock clk -min 0 [get_ports {en rst_csa wake rst_sh ready}]
set_output_delay -clock clk -max 10 [get_ports {released init_pending}]
set_output_delay -clock clk -min 0 [get_ports {released init_pending}]
