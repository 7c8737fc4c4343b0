* ucslew pin capacitance: {{cell}} pin {{pin}} ({{mode}})
*
* The pin is driven by an ideal ramp source vpin: one rising edge, then after
* everything has settled one falling edge. Every other input sits at its side
* level, and the charge of each edge is the integral of i(vpin).

.include "{{netlist}}"
.include "{{model_card}}"

{point}
.param vdd={{vdd}}
.temp {{temperature}}{{options}}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* pin under test
vpin {{pin_net}} 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {vdd} {{fall_start}} {vdd} {{fall_end}} 0)

* side inputs
{{side_sources}}

* cell and load
{{instance}}
{{loads}}
{{hold_sources}}

.save i(vpin) {{saved}}
.tran {{step}} {{stop}} 0 {{step}}
.end
