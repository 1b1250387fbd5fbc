* sky130_fd_sc_hd__dfxtp_1 CLK to Q, tt_025C_1v80, extracted view, datasheet point by hand
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
.temp 25

* SUPPLIES
Vpwr vpwr 0 1.8
Vgnd vgnd 0 0

* CLOCK
* The 0.01 ns 20 to 80 % index is a 0.0166667 ns full swing.
* Rising edges at 0.5, 2.5 and 4.5 ns, 1 ns high.
Vclk clk 0 pwl(0 0 0.5n 0 0.5166667n 1.8 1.5n 1.8 1.5166667n 0
+ 2.5n 0 2.5166667n 1.8 3.5n 1.8 3.5166667n 0
+ 4.5n 0 4.5166667n 1.8)

* DATA
* High for the first edge, low for the second, high again for the third.
* Each change sits in the middle of a low phase, with the clock's ramp.
Vd d 0 pwl(0 1.8 2n 1.8 2.0166667n 0 4n 0 4.0166667n 1.8)

X1 clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
Cload q 0 8.705f

.control
set num_threads=1
tran 1p 5.5n 0 1p

* Q SET BY THE FIRST EDGE
meas tran q_set find v(q) at=2.5n
meas tran q_low find v(q) at=4.5n
meas tran q_high find v(q) at=5.5n

* Q FALLS ON THE SECOND EDGE
meas tran cell_fall trig v(clk) val=0.9 rise=1 td=2.4n targ v(q) val=0.9 fall=1 td=2.4n
meas tran fall_transition trig v(q) val=1.44 fall=1 td=2.4n targ v(q) val=0.36 fall=1 td=2.4n

* Q RISES ON THE THIRD EDGE
meas tran cell_rise trig v(clk) val=0.9 rise=1 td=4.4n targ v(q) val=0.9 rise=1 td=4.4n
meas tran rise_transition trig v(q) val=0.36 rise=1 td=4.4n targ v(q) val=1.44 rise=1 td=4.4n
.endc
.end
