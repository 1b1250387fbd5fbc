// Logic cone from a dlxtp_1 latch and a dfxtp_1 register into one capture register.
module latch_cone (clk, latch_d, side_d, enable, q);
  input clk, latch_d, side_d, enable;
  output q;
  wire latch_q, side_q, n1, n2, n3, n4, n5;

  sky130_fd_sc_hd__dlxtp_1 launch (.GATE(clk), .D(latch_d), .Q(latch_q));
  sky130_fd_sc_hd__dfxtp_1 side (.CLK(clk), .D(side_d), .Q(side_q));
  sky130_fd_sc_hd__inv_1 u1 (.A(latch_q), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(enable), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__nand2_1 u4 (.A(n3), .B(side_q), .Y(n4));
  sky130_fd_sc_hd__buf_2 u5 (.A(n4), .X(n5));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(n5), .Q(q));
endmodule
