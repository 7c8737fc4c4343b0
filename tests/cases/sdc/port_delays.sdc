# clocked: input and output delays relative to both clocks' edges

create_clock -name core -period 100 [get_ports clk]
create_clock -name virtual -period 50

# a: one clock, slots set one by one
set_input_delay 5 -clock core [get_ports a]
set_input_delay 7 -clock core -max -rise [get_ports a]
set_input_delay 3 -clock core -min [get_ports a]

# b[0]: the rising edge's delay replaced by the falling edge's, then another clock added
set_input_delay 6 -clock core [get_ports {b[0]}]
set_input_delay 8 -clock core -clock_fall [get_ports {b[0]}]
set_input_delay 4 -clock virtual -add_delay [get_ports {b[0]}]

# b[1]: -add_delay on the same clock keeps the greater max and the lesser min
set_input_delay 5 -clock virtual [get_ports {b[1]}]
set_input_delay 9 -clock virtual -add_delay -max [get_ports {b[1]}]
set_input_delay 2 -clock virtual -add_delay [get_ports {b[1]}]

# d: an unclocked delay replaced by a clocked one
set_input_delay 12 [get_ports d]
set_input_delay 11 -clock core [get_ports d]

# Outputs, the inout included
set_output_delay 20 -clock core [all_outputs]
set_output_delay 25 -clock core -rise -max [get_ports y]
set_output_delay 15 -clock virtual -clock_fall -add_delay [get_ports {z[1]}]
