current_design tiq_seq

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# code settles while stb is high and holds from the fall of stb until the next strobe
set_input_delay -max 10.0 -clock clk [get_ports {code[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {code[*]}]

# the core's inputs enter two-stage synchronisers and the reset is released asynchronously,
# so only their wires are bounded, to a fifth of the period, and hold and removal are not checked
set core_inputs [get_ports {rst_n enable fast low[*] high[*] count[*] clear}]
set_input_delay 0.0 -clock clk $core_inputs
set_max_delay 10.0 -ignore_clock_latency -from $core_inputs
set_false_path -hold -from $core_inputs

set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
