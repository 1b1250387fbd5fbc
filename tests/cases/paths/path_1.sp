* Path from launch/Q ^ to capture/D v
.include "models.spice"
.include "path_1.subckt"
.tran 1e-13 6.2e-09

.print tran v(clk) v(icg/CLK) v(icg/GCLK) v(launch/CLK) v(launch/Q) v(u1/A) v(u1/Y) v(capture/D)

**************
* Input source
**************

v1 clk 0 pwl(
+0.000e+00 0.000e+00
+1.167e-10 0.000e+00
+2.833e-10 1.800e+00
+1.117e-09 1.800e+00
+1.283e-09 0.000e+00
+2.117e-09 0.000e+00
+2.283e-09 1.800e+00
+3.117e-09 1.800e+00
+3.283e-09 0.000e+00
+4.117e-09 0.000e+00
+4.283e-09 1.800e+00
+5.117e-09 1.800e+00
+5.283e-09 0.000e+00
+6.200e-09 0.000e+00
+)

*****************
* Stage instances
*****************

xstage1 clk icg/CLK stage1
xstage2 icg/CLK icg/GCLK launch/CLK stage2
xstage3 launch/CLK launch/Q u1/A stage3
xstage4 u1/A u1/Y capture/D stage4

***************
* Stage subckts
***************

.subckt stage1 clk icg/CLK
* Net clk
* Net has no parasitics.
R1 clk icg/CLK 1.000e-04
R2 clk capture/CLK 1.000e-04
.ends

.subckt stage2 icg/CLK icg/GCLK launch/CLK
* Gate icg CLK -> GCLK
xicg icg/CLK icg/GATE icg/VGND icg/VNB icg/VPB icg/VPWR icg/GCLK sky130_fd_sc_hd__dlclkp_1
v1 icg/GATE 0 0.000
v2 icg/VGND 0 0.000
v3 icg/VNB 0 0.000
v4 icg/VPB 0 1.800
v5 icg/VPWR 0 1.800

* Load pins
* Net gclk
* Net has no parasitics.
R1 icg/GCLK launch/CLK 1.000e-04
.ends

.subckt stage3 launch/CLK launch/Q u1/A
* Gate launch CLK -> Q
xlaunch launch/CLK launch/D launch/RESET_B launch/VGND launch/VNB launch/VPB launch/VPWR launch/Q sky130_fd_sc_hd__dfrtp_4
v1 launch/D 0 1.800
v2 launch/RESET_B 0 0.000
v3 launch/VGND 0 0.000
v4 launch/VNB 0 0.000
v5 launch/VPB 0 1.800
v6 launch/VPWR 0 1.800

* Load pins
* Net launch_q
* Net has no parasitics.
R1 launch/Q u1/A 1.000e-04
.ends

.subckt stage4 u1/A u1/Y capture/D
* Gate u1 A -> Y
xu1 u1/A u1/VGND u1/VNB u1/VPB u1/VPWR u1/Y sky130_fd_sc_hd__inv_1
v1 u1/VGND 0 0.000
v2 u1/VNB 0 0.000
v3 u1/VPB 0 1.800
v4 u1/VPWR 0 1.800

* Load pins
* Net n1
* Net has no parasitics.
R1 u1/Y capture/D 1.000e-04
.ends

.end
