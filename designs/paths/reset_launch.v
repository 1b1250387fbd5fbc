// Register-to-register path launched by a dfrtp_4 with an active-low reset.
module reset_launch (clk, rst_n, d, enable, q);
  input clk, rst_n, d, enable;
  output q;
  wire launch_q, n1, n2, n3;

  sky130_fd_sc_hd__dfrtp_4 launch (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(launch_q));
  sky130_fd_sc_hd__inv_1 u1 (.A(launch_q), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(enable), .Y(n2));
  sky130_fd_sc_hd__buf_2 u3 (.A(n2), .X(n3));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(n3), .Q(q));
endmodule
