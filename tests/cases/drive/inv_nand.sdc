set_driving_cell -lib_cell INVx1_ASAP7_75t_R -pin Y -input_transition_rise 20 -input_transition_fall 30 [get_ports a]
set_input_delay 5 [get_ports a]
set_case_analysis 1 [get_ports b]
set_load 2 [get_ports y]
