* sky130_fd_sc_hd__dfxtp_1, ports of the extracted netlist and a stand-in body
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
Rstandin VPWR VGND 1e6
.ends sky130_fd_sc_hd__dfxtp_1
