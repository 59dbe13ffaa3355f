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

# every phase and flag settles within 3 ns of the edge that moves it
set_output_delay 2 -clock clk [all_outputs]
set_output_delay 2 -clock clk -clock_fall -add_delay [get_ports {sel* valid}]

# The load phases and eq are gated by the clock level, so what the rising edge sends into them
# is masked until the falling edge, and must settle by then rather than within 3 ns.
set_output_delay 0 -clock clk -clock_fall -add_delay [get_ports {ld_a* ld_b* eq}]
set_load 0.02 [all_outputs]
