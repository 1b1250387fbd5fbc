* sky130_fd_sc_hd__dfrtp_4, ports of the extracted netlist and a stand-in body
.subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q
Rstandin VPWR VGND 1e6
.ends sky130_fd_sc_hd__dfrtp_4
