current_design adc_ctrl

# clock from the always-on clock gate and its inverter
set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk_logic]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports clk_logic]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [get_ports reset_n]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {start cmp count_mode}]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# asynchronous inputs
# cmp and count_mode change with no relation to the clock and each first meets a
# synchroniser, so their wires are bounded to a tenth of the period instead of being timed
# against an edge, and hold does not apply.
set async_inputs [get_ports {cmp count_mode}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay [expr {$clk_period * 0.1}] -from $async_inputs
set_false_path -hold -from $async_inputs

# start
# start clocks start_seen, which opens the sample phase at the edge itself. Its crossings
# into the clk registers and clock gates (start_meta, the main and sequence gates' enables)
# and back (the clear from sample_end and reset_n)
# get the same bound as the other asynchronous inputs. Outputs that start_seen drives
# directly also carry the 50 ns output delay below, so their bound is raised by that much.
create_clock -name start -period $clk_period [get_ports start]
set_max_delay [expr {$clk_period * 0.1}] -ignore_clock_latency -from [get_clocks start] -to [get_clocks clk]
set_max_delay [expr {$clk_period * 0.3}] -ignore_clock_latency -from [get_clocks start] -to [all_outputs]
set_max_delay [expr {$clk_period * 0.1}] -ignore_clock_latency -from [get_clocks clk] -to [get_clocks start]
set_false_path -hold -from [get_clocks start] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks start]

# reset release
# reset_n leaves the always-on synchroniser on the falling edge of clk_logic, half a clock
# before the registers' rising edge. Recovery and removal are timed from that edge with
# the flip-flop's clock-to-output as the input delay.
set_input_delay -max 2.0 -clock clk -clock_fall [get_ports reset_n]
set_input_delay -min 0.1 -clock clk -clock_fall [get_ports reset_n]

# outputs
# the analog switches and the host's latch act on levels, so a fifth of the period is
# left outside
set_output_delay -max [expr {$clk_period * 0.2}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
