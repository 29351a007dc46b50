# CLOCK
create_clock -name clk -period 6.25 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# CHIP LOGIC
set chip_inputs [get_ports pd_req]
set chip_outputs [get_ports {code[*] valid overflow mark}]
set_input_delay -max 2.5 -clock clk $chip_inputs
set_input_delay -min 0.3 -clock clk $chip_inputs
set_output_delay -max 2.5 -clock clk $chip_outputs
set_output_delay -min 0.0 -clock clk $chip_outputs

# ANALOG CONTROLS
# The analog cells have no clock, so each switch control is bounded from the clock edge at
# the port instead. 2 ns keeps run and reset early in the 6.25 ns cycle at every corner.
set analog_outputs [get_ports {pd arm run reset phi1 phi2}]
set_max_delay 2.0 -from [get_clocks clk] -to $analog_outputs

# ASYNCHRONOUS INPUTS
# hit_seen and cmp come from the analog channel and rst_n from the chip's reset, none of them
# timed to clk. Each enters a two-flop synchroniser, so the path to its first stage keeps an
# upper bound only and hold is not checked.
set async_inputs [get_ports {hit_seen cmp rst_n}]
set_false_path -hold -from $async_inputs

# A hit is caught at E1 only if hit_seen reaches the first flop before the clock does, and the
# end phases sit 1 ns inside that window. The path to the flop may take half of this margin.
# cmp gets the same bound, because its delay adds to the fixed offset of the code.
set_max_delay 0.5 -ignore_clock_latency -from [get_ports {hit_seen cmp}]

# rst_n also drives pd through one gate, under the bound of its synchroniser
set_max_delay 1.0 -ignore_clock_latency -from [get_ports rst_n]
