# aoi22xp5_a1: input edge of 20 ps, 2.88 fF on the output

set_input_transition 20 [all_inputs]
set_input_delay 0 [all_inputs]
set_load 2.88 [all_outputs]
