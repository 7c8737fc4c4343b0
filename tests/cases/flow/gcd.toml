# gcd as the kit's flow synthesises it (make synth), timed by the opensta check

# DESIGN_CONFIG, below $FLOW_HOME
config = "./designs/asap7/gcd/config.mk"

# Synthesised netlist and the flow's constraints, below the run's WORK_HOME
netlist = "results/asap7/gcd/base/1_2_yosys.v"
sdc = "results/asap7/gcd/base/1_synth.sdc"

# Timed in each selected corner of this flavour, with the kit's Liberty files
# that hold every cell the netlist uses
flavour = "R"
