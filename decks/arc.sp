* ucslew timing arc: {{cell}} pin {{pin}} at {{state}}
*
* The pin is driven by an ideal ramp source vpin: one rising edge and, once
* every net has settled, one falling edge, so one run fills both output edges.
* Every other input sits at its side level and the output carries the table's
* load. vmark steps up just before the falling edge and down just before the
* stop time; the settle test reads the output and the supply current there.

.include "{{netlist}}"
.include "{{model_card}}"

{point}
.param vdd={{vdd}}
.temp {{temperature}}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* pin under test
vpin {{pin_net}} 0 pwl(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)

* side inputs
{{side_sources}}

* cell and load
{{instance}}
cload {{output_net}} 0 {load}

* settle marks
vmark mark 0 pwl(0 0 {check_first} 0 {check_first+1e-13} 1 {check_last} 1 {check_last+1e-13} 0)

.save v({{pin_net}}) v({{output_net}}) v(mark) i(vvdd)
.tran {step} {stop} 0 {step}
.end
