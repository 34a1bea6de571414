current_design sequencer

# CLOCK
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS PORTS
# Every input other than clk is asynchronous to it or static, and every output
# goes to the analog channel, which has no clock. They are left without port
# delays, so they have no hold check, and each path through them is bounded
# at 10 ns instead. Reset release is taken by the two-stage synchroniser.
set_max_delay 10 -ignore_clock_latency -from [all_inputs -no_clocks]
set_max_delay 10 -ignore_clock_latency -to [all_outputs]
