current_design sequencer

# CLOCK
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# en and ready_n have no clock. They only reset the two synchronisers, whose outputs reset
# every other flop, so those resets are timed as recovery and removal against clk. The trim
# pins are static while en is high and are sampled once, at each ladder's release edge.
set async_inputs [get_ports {en ready_n trim_sign trim[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $async_inputs
set_false_path -from $async_inputs

# OUTPUTS
# Every output is a flop. The level shifters latch set and reset without a clock, so the
# fifth of the period held here only keeps the output routes short.
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
