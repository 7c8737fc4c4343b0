# clocked: driving cells and input transitions

set_input_transition 7 [all_inputs]
set_driving_cell -lib_cell INVx1_ASAP7_75t_R [get_ports a]
set_driving_cell -lib_cell NAND2xp33_ASAP7_75t_R -pin Y -from_pin B -input_transition_rise 20 -input_transition_fall 30 [get_ports {b[0]}]
set_driving_cell -lib_cell INVx1_ASAP7_75t_R [get_ports {b[1]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -input_transition_fall 4 [get_ports {b[1]}]
