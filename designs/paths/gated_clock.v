// Register-to-register path whose registers are clocked through a dlclkp_1 clock gate.
module gated_clock (clk, enable, d, select, q);
  input clk, enable, d, select;
  output q;
  wire gclk, launch_q, n1, n2, n3;

  sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gclk));
  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(gclk), .D(d), .Q(launch_q));
  sky130_fd_sc_hd__inv_1 u1 (.A(launch_q), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(select), .B(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(gclk), .D(n3), .Q(q));
endmodule
