# gcd's paths of the design-paths check: ucslew path on the flow's netlist with
# the kit's Liberty, each path's miller delay held to ngspice's on its cut

# The flow case whose synthesised netlist and constraints are timed
# (tests/cases/flow/<flow>.toml); its flavour is the cases' flavour
flow = "gcd"
corner = "tt"

# The setup path with the least slack: from register \dpath.a_reg.out[0]$_DFFE_PP_
# through the subtractor's half and full adders to resp_msg[15]
[[case]]
name = "worst"

# A path from an input port. The flow's SDC sets no input transition, so STA's
# slew at the port is 0 ps and the cut's ramp is raised to 1 ps: the case covers
# design review finding 21, and raised_ramp makes the check require it.
#
# Chosen by reading `ucslew sta 1_2_yosys.v --sdc 1_synth.sdc --flavour R
# --path-only --from PORT` for every input port but clk: req_msg[22] has the
# least slack, through OR2x2 _446_, AO21x1 _448_ and OA211x2 _450_ to the D pin
# of \dpath.a_reg.out[6]$_DFFE_PP_. No input port reaches a HAxp5 or FAx1 pin:
# read from the netlist, the fan-in of every input of gcd's adders starts at
# registers alone, so `--through` an adder pin finds no path from a port. The
# worst path passes both cells.
[[case]]
name = "port"
from = "req_msg[22]"
through = "_450_/B"
raised_ramp = true

# The hand deck of the second simulation: the first stage of the worst path
# with two levels of its fanout, beside this file
[stage]
case = "worst"
deck = "gcd_worst_stage1.sp"
