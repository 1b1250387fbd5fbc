// One register drives a latch, a clock gate and an AND gate on the clock, none of them a flip-flop.
module unchecked (clk, d, q, gated_q);
  input clk, d;
  output q, gated_q;
  wire launch_q, n1, gclk, and_clk;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(launch_q));
  sky130_fd_sc_hd__inv_1 u1 (.A(launch_q), .Y(n1));
  sky130_fd_sc_hd__dlxtp_1 latch (.GATE(clk), .D(n1), .Q(q));
  sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(n1), .GCLK(gclk));
  sky130_fd_sc_hd__and2_1 gate (.A(clk), .B(n1), .X(and_clk));
  sky130_fd_sc_hd__dfxtp_1 behind (.CLK(and_clk), .D(d), .Q(gated_q));
endmodule
