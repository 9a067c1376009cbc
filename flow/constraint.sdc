current_design sequencer

# CLOCK
# CLK reaches the sequencer as bit 4 of its input vector, at 3 MHz.
set period 333.333
create_clock -name clk -period $period [get_ports {in[4]}]

# INPUTS AND OUTPUTS
set budget [expr {0.2 * $period}]
set_input_delay $budget -clock clk [get_ports {in[3] in[2] in[1] in[0]}]
set_output_delay $budget -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
