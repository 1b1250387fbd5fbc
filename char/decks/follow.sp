* {{CELL}} {{RELATED}} to {{PIN}}, {{STATE}}, {{CORNER}}, {{VIEW}} view, {{TITLE}}
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}

.param vdd={{VDD}} ramp={{RAMP}} cload=1e-15
.param rise0=1e-9 fall1=2e-9 rise2=3e-9

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* INPUT, rising then falling then rising
V{{RELATED}} {{RELATED_NODE}} 0 pwl(0 0 {rise0} 0 {rise0+ramp} {vdd} {fall1} {vdd} {fall1+ramp} 0 {rise2} 0 {rise2+ramp} {vdd})

* HELD INPUTS
{{HELD}}

X1 {{CONNECTIONS}} {{CELL}}
Cload {{PIN_NODE}} 0 {cload}

.control
set num_threads=1
{{POINTS}}
.endc
.end
