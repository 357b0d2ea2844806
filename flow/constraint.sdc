current_design sequencer

# CLOCK
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# en and ready_n are asynchronous: they reset the flops, gate the clock and gate the trim
# drive, and ready_n is synchronised before any flop uses it. The trim pins are static
# while en is high. None of them has a clock to be timed against.
set async_inputs [get_ports {en ready_n trim_sign trim[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $async_inputs
set_false_path -from $async_inputs

# OUTPUTS
# The level shifters latch set and reset without a clock, but every output is held to a
# fifth of the period so that a late decoder path still shows.
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
