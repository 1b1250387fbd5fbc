* {{CELL}} {{RELATED}} to {{PIN}}, {{STATE}}, {{CORNER}}, {{VIEW}} view, {{TITLE}}
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}

.param vdd={{VDD}} ramp={{RAMP}} clock_ramp={{CLOCK_RAMP}} cload=1e-15
.param rise0=1e-9 fall0=2e-9 clear0=3e-9 release0=4e-9 rise1=5e-9 fall1=6e-9 clear1=7e-9

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* CLOCK, loading a one before each clear
V{{CLOCK}} {{CLOCK_NODE}} 0 pwl(0 0 {rise0} 0 {rise0+clock_ramp} {vdd} {fall0} {vdd} {fall0+clock_ramp} 0
+ {rise1} 0 {rise1+clock_ramp} {vdd} {fall1} {vdd} {fall1+clock_ramp} 0)

* CLEAR, falling twice with the second fall measured
V{{RELATED}} {{RELATED_NODE}} 0 pwl(0 {vdd} {clear0} {vdd} {clear0+ramp} 0 {release0} 0 {release0+ramp} {vdd}
+ {clear1} {vdd} {clear1+ramp} 0)

* HELD INPUTS
{{HELD}}

X1 {{CONNECTIONS}} {{CELL}}
Cload {{PIN_NODE}} 0 {cload}

.control
set num_threads=1
{{POINTS}}
.endc
.end
