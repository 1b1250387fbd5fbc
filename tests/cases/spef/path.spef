*SPEF "IEEE 1481-1998"
*DESIGN "spef_path"
*DATE "0"
*VENDOR "twindle"
*PROGRAM "by hand"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 launch_q
*2 n1
*3 launch
*4 u1
*5 capture
*6 clk

*PORTS
clk I
d I
q O

// 500 um of met1 in five segments from launch/Q to u1/A, with 2 fF of coupling to n1
*D_NET *1 88.1875
*CONN
*I *3:Q O *D sky130_fd_sc_hd__dfxtp_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *3:Q 8.61875
2 *1:1 17.2375
3 *1:2 17.2375
4 *1:3 17.2375
5 *1:4 17.2375
6 *4:A 8.61875
7 *1:2 *2:1 2.0
*RES
1 *3:Q *1:1 89.29
2 *1:1 *1:2 89.29
3 *1:2 *1:3 89.29
4 *1:3 *1:4 89.29
5 *1:4 *4:A 89.29
*END

// 200 um of met1 in two segments from u1/Y to capture/D
*D_NET *2 36.475
*CONN
*I *4:Y O *D sky130_fd_sc_hd__inv_1
*I *5:D I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 *4:Y 8.61875
2 *2:1 17.2375
3 *5:D 8.61875
4 *2:1 *1:2 2.0
*RES
1 *4:Y *2:1 89.29
2 *2:1 *5:D 89.29
*END

// 100 um of met3 from the clock port to both registers
*D_NET *6 21.4962
*CONN
*P *6 I
*I *3:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I *5:CLK I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 *6 5.37405
2 *6:1 10.7481
3 *3:CLK 2.68702
4 *5:CLK 2.68702
*RES
1 *6 *6:1 7.835
2 *6:1 *3:CLK 3.9175
3 *6:1 *5:CLK 3.9175
*END
