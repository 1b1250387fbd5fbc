* sky130_fd_sc_hd__dlclkp_1 CLK to GCLK, ss_n40C_1v28, extracted view, one users' point by hand
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../build/extracted/sky130_fd_sc_hd__dlclkp_1.spice
.temp -40

* SUPPLIES
Vpwr vpwr 0 1.28
Vgnd vgnd 0 0

* CLOCK
* The transition is half way between the index values 0.0793701 and 0.223607 ns,
* 0.15148855 ns from 20 to 80 %, so the full swing takes 0.25248092 ns.
* GCLK rises with the edge at 1 ns, falls with the falling edge at 55 ns and rises
* again with the edge at 75 ns. At 223.6 fF the rising GCLK takes about 40 ns to settle.
Vclk clk 0 pwl(0 0 1n 0 1.25248092n 1.28 55n 1.28 55.25248092n 0
+ 75n 0 75.25248092n 1.28)

* GATE HELD HIGH
Vgate gate 0 1.28

X1 clk gate vgnd vgnd vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_1
Cload gclk 0 223.6f

.control
set num_threads=1
tran 1p 135n 0 1p

* GCLK SET BY THE FIRST EDGE
meas tran q_set find v(gclk) at=55n
meas tran q_low find v(gclk) at=75n
meas tran q_high find v(gclk) at=135n

* GCLK FALLS
meas tran cell_fall trig v(clk) val=0.64 fall=1 td=54n targ v(gclk) val=0.64 fall=1 td=54n
meas tran fall_transition trig v(gclk) val=1.024 fall=1 td=54n targ v(gclk) val=0.256 fall=1 td=54n

* GCLK RISES
meas tran cell_rise trig v(clk) val=0.64 rise=1 td=74n targ v(gclk) val=0.64 rise=1 td=74n
meas tran rise_transition trig v(gclk) val=0.256 rise=1 td=74n targ v(gclk) val=1.024 rise=1 td=74n
.endc
.end
