# clocked: a clock on clk with a waveform, and a virtual clock

current_design clocked
set_units -time ps -capacitance fF
create_clock -name core -period 100 -waveform {10 60} [get_ports clk]
create_clock -name virtual -period 50
