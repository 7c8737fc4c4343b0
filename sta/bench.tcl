# Calculator benchmark, OpenSTA side

# Run from the project root after scripts/bench_sta.py has written build/bench/:
# bench.v (module bench), bench.sdc and libraries.txt (one Liberty path a line).
set bench_dir build/bench

# Read the kit's Liberty files
source sta/bench_liberty.tcl

# Read and link the netlist
read_verilog $bench_dir/bench.v
link_design bench
read_sdc $bench_dir/bench.sdc

# Time every path
# The SDC sets no clock, so only -unconstrained reports a path.
report_checks -unconstrained -digits 4
