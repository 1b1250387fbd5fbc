* sky130_fd_sc_hd__dlclkp_1, ports of the extracted netlist and a stand-in body
.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
Rstandin VPWR VGND 1e6
.ends sky130_fd_sc_hd__dlclkp_1
