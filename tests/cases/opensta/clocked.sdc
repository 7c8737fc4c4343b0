# clocked: a 100 ps clock, inputs and outputs 10 ps into the cycle

create_clock -name core_clock -period 100 [get_ports clk]
set_input_delay 10 -clock core_clock [get_ports {a b}]
set_output_delay 10 -clock core_clock [all_outputs]
set_input_transition 10 [all_inputs]
set_load 1.0 [all_outputs]
