# chain10_xnor_first: input edge of 20 ps, lighter loads on the side outputs of stage 7

set_input_transition 20 [all_inputs]
set_input_delay 0 [all_inputs]
set_load 2.88 [all_outputs]
set_load 1.44 [get_ports {y7a y7b y7c}]
