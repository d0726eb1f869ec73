# Sequencer timing

current_design sequencer

# 4 MHz clock
set clk_period 250
create_clock -name clk -period $clk_period [get_ports clk]

# rst_n, read and cross_request come from the chip's logic on the same clock, which
# leaves them 20 % of the period
set input_budget [expr {0.2 * $clk_period}]
set inputs [get_ports {rst_n read cross_request}]
set_input_delay -max $input_budget -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

# The outputs drive the column's level shifters, which take up to 20 ns,
# and the analog lines then settle within the rest of the 50 ns budget
set output_budget [expr {0.2 * $clk_period}]
set_output_delay -max $output_budget -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
