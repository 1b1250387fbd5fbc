design small
name fall_worst
subckt path_1.subckt
clock {port clk edge rise}
launch {instance launch data launch/D}
capture {instance capture cell sky130_fd_sc_hd__dfxtp_1 pin D outputs Q}
loads {u1/Y 4e-15}
pins {{clk rise} {icg/CLK rise} {icg/GCLK rise} {launch/CLK rise} {launch/Q rise} {u1/A rise} {u1/Y fall} {capture/D fall}}
vdd 1.8
thresholds {in_rise 0.9 in_fall 0.9 out_rise 0.9 out_fall 0.9}
step 1e-12
