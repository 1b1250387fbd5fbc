// Two registers and an inverter joined by RC nets, for the calculator's SPEF paths.
module spef_path (clk, d, q);
  input clk, d;
  output q;
  wire launch_q, n1;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(launch_q));
  sky130_fd_sc_hd__inv_1 u1 (.A(launch_q), .Y(n1));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(n1), .Q(q));
endmodule
