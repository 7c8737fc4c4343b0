# Constraints written by scripts/bench_sta.py with layered2000.v (same command)

set_input_transition 10 [all_inputs]
set_input_delay 0 [all_inputs]
set_load 2.88 [all_outputs]
