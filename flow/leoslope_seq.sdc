# ORFS takes the synthesis clock period from a line of this form, so the
# variable keeps the name clk_period
set clk_period 250.0

# 4 MHz sequencer clock
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]

# 5% on cells and nets at both ends
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the controller drives and samples on the same 4 MHz edge, a fifth of the
# period away at most
set_input_delay -clock CLK -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock CLK -min 1.0 $inputs
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
