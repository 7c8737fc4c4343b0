# clocked with its ports on a virtual 80 ps clock: two path groups

create_clock -name core_clock -period 100 [get_ports clk]
create_clock -name io_clock -period 80
set_input_delay 10 -clock io_clock [get_ports {a b}]
set_output_delay 10 -clock io_clock [all_outputs]
set_input_transition 10 [all_inputs]
set_load 1.0 [all_outputs]
