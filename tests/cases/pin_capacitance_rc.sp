* sky130_fd_sc_hd__dfxtp_1 CLK pin capacitance from the delay of a series resistor, tt_025C_1v80
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$BUILD/extracted/sky130_fd_sc_hd__dfxtp_1.spice"
.temp 25

* A 50 kohm resistor and about 2 fF give a time constant near 100 ps, far above the 1 ps edge.
.param vdd=1.8 rdrive=50k

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vstep drive 0 pwl(0 0 1n 0 1.001n {vdd} 3n {vdd} 3.001n 0)
Rdrive drive clk {rdrive}
Vd d 0 0
X1 clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
Cq q 0 1f

.control
set num_threads=1
tran 0.5p 5n 0 0.5p
meas tran rise_half trig v(drive) val=0.9 rise=1 targ v(clk) val=0.9 rise=1
meas tran fall_half trig v(drive) val=0.9 fall=1 targ v(clk) val=0.9 fall=1
let resistor_current = (v(drive) - v(clk)) / 50e3
meas tran rise_charge integ resistor_current from=1n to=3n
meas tran fall_charge integ resistor_current from=3n to=5n
.endc
.end
