# Cases of the written-paths check whose side inputs are held by
# set_case_analysis; each names a netlist and an SDC in this folder

# Five XNOR2xp5 that pass pin B with pin A held high, at two input edges
[[case]]
name = "xnor2_parity_10ps"
netlist = "xnor2_parity.v"
sdc = "xnor2_parity_10ps.sdc"

[[case]]
name = "xnor2_parity_80ps"
netlist = "xnor2_parity.v"
sdc = "xnor2_parity_80ps.sdc"
