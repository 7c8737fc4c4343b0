# chain16_all_fanouts: input edge of 40 ps, 2.88 fF on every output

set_input_transition 40 [get_ports a]
set_input_delay 0 [all_inputs]
set_load 2.88 [all_outputs]
