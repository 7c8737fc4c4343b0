* ucslew transistor-level {{purpose}}
* netlist {{netlist}}
* flavour {{flavour}}, corner {{corner}}
*
* Each instance of the gate netlist is an X line of its prepared subcircuit,
* with the subcircuit's ports in order: supplies to nodes vdd and vss,
* constants to vdd or vss, an unconnected output to a node of its own.
* ucslew's sessions load the BSIM-CMG model
*   {{osdi}}
* before the deck; a batch run needs it as `osdi FILE` in .spiceinit.
*
* Nodes of the netlist's nets:
{{node_map}}

.include "{{model_card}}"
{{cell_includes}}

{point}
.param vdd={{vdd}}
.temp {{temperature}}{{options}}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* input ports
{{inputs}}

* assigns
{{assigns}}

* instances
{{instances}}

* output port loads
{{loads}}

* start
{{start}}

{{save}}
.tran {{step}} {{stop}} 0 {{step}}
.end
