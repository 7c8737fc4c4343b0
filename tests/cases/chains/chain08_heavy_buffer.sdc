# chain08_heavy_buffer: rise and fall input edges apart, BUFx8 loaded inside its grid

set_input_transition -rise 20 [all_inputs]
set_input_transition -fall 40 [all_inputs]
set_input_delay 0 [all_inputs]
set_load 2.88 [all_outputs]
set_load 11.52 [get_ports y]
