current_design lulad_seq

set period 100.0

create_clock -name clk -period $period [get_ports clk]

# level from the microcontroller
set_input_delay -clock clk -max [expr {0.3 * $period}] [get_ports {level[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {level[*]}]

# rst_n is asserted asynchronously and its release is retimed by the
# synchroniser, so no path from the port is timed
set_false_path -from [get_ports rst_n]

set_input_transition 0.5 [get_ports {clk rst_n level[*]}]

# each output drives one shifter input (28 fF) and its wire (15 fF)
set_load 0.05 [all_outputs]

# outputs settle within 10 ns of the edge
set_output_delay -clock clk -max [expr {0.9 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
