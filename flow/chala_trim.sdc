# chala_trim: the tester's 10 MHz clock, 5% on-chip variation
current_design chala_trim

set period 100.0
set io_share 0.2

create_clock -name clk -period $period [get_ports clk]

set inputs [all_inputs -no_clocks]
set_input_delay [expr {$period * $io_share}] -clock clk $inputs
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
