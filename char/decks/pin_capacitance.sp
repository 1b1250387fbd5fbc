* {{CELL}} pin capacitance, {{CORNER}}, {{VIEW}} view, input transition {{INDEX}} ns
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}

.param vdd={{VDD}} ramp={{RAMP}} rise=1e-9 fall=2e-9
{{LEVELS}}

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* INPUTS, each either held or given one rising and one falling edge
{{SOURCES}}

X1 {{CONNECTIONS}} {{CELL}}
{{LOADS}}

.control
set num_threads=1
{{POINTS}}
.endc
.end
