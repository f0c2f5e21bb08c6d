# Trim search at 1 MHz, slow and fast corners with a 5 % derate
current_design astartrim_sar

# report.tcl sets ::period_ns to find the fastest clock the routed block meets
set period [expr {[info exists ::period_ns] ? $::period_ns : 1000.0}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# cmp comes from the latch after the strobe's rising edge and is taken a cycle later
set_input_delay -max [expr 0.2 * $period] -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]

# the switches and the DAC settle within the cycle
set outputs [get_ports {cal fol rst ready t[*]}]
set_output_delay -max [expr 0.2 * $period] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# en and the power-on clear are asynchronous. Each clears every flop, and on its release only the
# synchroniser's first flop takes a new value. Their paths keep a bound, no hold check.
set_max_delay [expr 0.2 * $period] -ignore_clock_latency -from [get_ports {en clear}]
set_false_path -hold -from [get_ports {en clear}]

# lclk is the latch's clock (the flops' gated clock and the strobe flop); no port budget on it
