set_input_transition 10 [all_inputs]
set_load 1.5 [all_outputs]
