* SPEF case {{CASE}}, net {{NET}} driven by {{CELL}} {{RELATED}} to {{PIN}}, input transition {{INDEX}} ns, {{CORNER}}, extracted view
.lib "{{MODELS}}" {{SECTION}}
{{NETLISTS}}
.temp {{TEMP}}

.param vdd={{VDD}} ramp={{RAMP}}
{{TIMES}}

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* STIMULUS, {{EDGES}}
{{STIMULUS}}

* DRIVER
{{DRIVER}}

* NET, {{ELEMENTS}}
{{NETWORK}}

* LOAD PINS, outputs open
{{LOADS}}

.control
set num_threads=1
{{RUNS}}
.endc
.end
