# clocked: constants on ports and instance pins

set_case_analysis 1 [get_ports a]
set_case_analysis 0 [get_ports a]
set_case_analysis one [get_pins out_z0/A]
set_case_analysis zero gate/B
set_case_analysis 1 [get_ports {b[1]}]
