# saver_seq: 16 MHz clock, 5% derate
current_design saver_seq

set clk_period 62.5
set io_pct     0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# pd is asynchronous: it resets every register and gates the clock, and the two-stage
# synchroniser takes its release. Leave it untimed rather than give it a made-up delay.
set_false_path -from [get_ports pd]

# Outputs go to the analog macro's switches
set_output_delay [expr {$clk_period * $io_pct}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# 5% derate on cells and nets, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
