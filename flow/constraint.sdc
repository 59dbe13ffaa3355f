current_design sequencer

create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pd and ready are asynchronous, and their release is synchronised inside
set_false_path -from [get_ports {pd ready}]

# the code changes with the falling edge, as the sample stream does
set_input_delay 5 -clock clk [get_ports {coef*}]
set_input_transition 0.2 [all_inputs]

# every phase and flag settles within 3 ns of the edge that moves it; eq follows the clock pin
# itself, and its gate input changes only at the falling edge
set_output_delay 2 -clock clk [all_outputs]
set_output_delay 2 -clock clk -clock_fall -add_delay [get_ports {sel* valid ld_a* ld_b*}]
set_load 0.02 [all_outputs]
