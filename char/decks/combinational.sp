* {{CELL}} {{RELATED}} to {{PIN}}, {{STATE}}, {{CORNER}}, {{VIEW}} view, {{TITLE}}
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}

.param vdd={{VDD}} ramp={{RAMP}} cload=1e-15
.param edge0=1e-9 edge1=2e-9 edge2=3e-9

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* INPUT, {{EDGES}}
V{{RELATED}} {{RELATED_NODE}} 0 pwl(0 {{FIRST_LEVEL}} {edge0} {{FIRST_LEVEL}} {edge0+ramp} {{SECOND_LEVEL}}
+ {edge1} {{SECOND_LEVEL}} {edge1+ramp} {{FIRST_LEVEL}} {edge2} {{FIRST_LEVEL}} {edge2+ramp} {{SECOND_LEVEL}})

* HELD INPUTS
{{HELD}}

X1 {{CONNECTIONS}} {{CELL}}
Cload {{PIN_NODE}} 0 {cload}

.control
set num_threads=1
{{POINTS}}
.endc
.end
