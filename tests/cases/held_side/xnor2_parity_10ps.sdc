# xnor2_parity at 10 ps: pin A of every XNOR2xp5 held high, 1.44 fF on each side output, 0.72 fF on y

set_input_transition 10 [get_ports a]
set_input_delay 0 [get_ports a]
set_case_analysis 1 [get_ports s]
set_load 1.44 [all_outputs]
set_load 0.72 [get_ports y]
