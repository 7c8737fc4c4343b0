# nand3_fanout4: input edge of 10 ps, 2.88 fF on every receiver output

set_input_transition 10 [all_inputs]
set_input_delay 0 [all_inputs]
set_load 2.88 [all_outputs]
