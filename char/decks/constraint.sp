* {{CELL}} {{PIN}} {{TIMING_TYPE}} {{EDGE}} against {{RELATED}}, {{STATE}}, {{CORNER}}, {{VIEW}} view, {{TITLE}}
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}

.param vdd={{VDD}} ramp={{RAMP}} data_ramp={{DATA_RAMP}} offset=0 cload={{LOAD}}
.param edge0=1e-10 fall0=1e-9 switch=5e-10 edge1=2e-9 middle=2e-9

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* CLOCK, the edge that loads the old state and the measured edge
V{{RELATED}} {{RELATED_NODE}} 0 pwl(0 0 {edge0} 0 {edge0+ramp} {vdd} {fall0} {vdd} {fall0+ramp} 0 {edge1} 0 {edge1+ramp} {vdd})

* CONSTRAINED INPUT, its midpoint at the offset from the clock's midpoint
{{CONSTRAINED}}

* OTHER DATA INPUTS
{{INPUTS}}

X1 {{CONNECTIONS}} {{CELL}}
Cload {{PIN_NODE}} 0 {cload}

.control
set num_threads=1
save {{SAVED}}
{{POINTS}}
.endc
.end
