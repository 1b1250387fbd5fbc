* sky130_fd_sc_hd__inv_1, ports of the extracted netlist and a stand-in body
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
Rstandin VPWR VGND 1e6
.ends sky130_fd_sc_hd__inv_1
