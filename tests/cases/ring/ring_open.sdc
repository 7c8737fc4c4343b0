# ring_open: input edge of 10 ps, 2.88 fF on the output in place of the NAND3xp33 A pin that closes the ring

set_input_transition 10 [all_inputs]
set_input_delay 0 [all_inputs]
set_load 2.88 [all_outputs]
