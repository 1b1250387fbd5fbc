// Written registers and shipped gates placed apart, so that three of their nets are routed over several hundred micrometres.
module long_nets (clk, rst_n, gate_enable, load_enable, scan_enable, scan_in,
                  d0, d1, d2, d3, d4, d5, q0, q1, q2, q3, scan_out);
  input  clk, rst_n, gate_enable, load_enable, scan_enable, scan_in;
  input  d0, d1, d2, d3, d4, d5;
  output q0, q1, q2, q3, scan_out;

  wire gated_clock;
  wire source_q, source_n, launch_d, fanout_q;
  wire near_n, near_q, mid_q, mid_n, mid_latch_q;
  wire far_select_q, far_n, far_d, far_q;
  wire single_d, single_q, single_capture_q, tail_d, scan_tail_q;
  wire relay_q, relay_n, window_q, relay_d, relay_x, relay_capture_q, relay_latch_q;

  // CLOCK GATE
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(gate_enable), .GCLK(gated_clock));

  // FANOUT NET
  // fanout_q runs from the dfrtp_4 in the lower left corner to a near inverter,
  // a register in the middle and a gate in the upper right corner.
  sky130_fd_sc_hd__dfxtp_1  source_register (.CLK(clk), .D(d0), .Q(source_q));
  sky130_fd_sc_hd__inv_1    source_inverter (.A(source_q), .Y(source_n));
  sky130_fd_sc_hd__nand2_1  source_nand (.A(source_n), .B(d1), .Y(launch_d));
  sky130_fd_sc_hd__dfrtp_4  fanout_launch (.CLK(clk), .D(launch_d), .RESET_B(rst_n), .Q(fanout_q));

  sky130_fd_sc_hd__inv_1    near_inverter (.A(fanout_q), .Y(near_n));
  sky130_fd_sc_hd__dfxtp_1  near_capture (.CLK(clk), .D(near_n), .Q(near_q));
  sky130_fd_sc_hd__buf_2    near_buffer (.A(near_q), .X(q0));

  sky130_fd_sc_hd__dfxtp_1  mid_capture (.CLK(clk), .D(fanout_q), .Q(mid_q));
  sky130_fd_sc_hd__inv_1    mid_inverter (.A(mid_q), .Y(mid_n));
  sky130_fd_sc_hd__dlxtp_1  mid_latch (.GATE(clk), .D(mid_n), .Q(mid_latch_q));
  sky130_fd_sc_hd__buf_2    mid_buffer (.A(mid_latch_q), .X(q1));

  sky130_fd_sc_hd__dfxtp_1  far_select (.CLK(clk), .D(d2), .Q(far_select_q));
  sky130_fd_sc_hd__nand2_1  far_nand (.A(fanout_q), .B(far_select_q), .Y(far_n));
  sky130_fd_sc_hd__inv_1    far_inverter (.A(far_n), .Y(far_d));
  sky130_fd_sc_hd__edfxtp_1 far_capture (.CLK(clk), .D(far_d), .DE(load_enable), .Q(far_q));
  sky130_fd_sc_hd__buf_2    far_buffer (.A(far_q), .X(q2));

  // SINGLE LOAD NET
  // single_q runs from a dfxtp_1 on the gated clock straight to a scan register.
  sky130_fd_sc_hd__inv_1    single_inverter (.A(d3), .Y(single_d));
  sky130_fd_sc_hd__dfxtp_1  single_launch (.CLK(gated_clock), .D(single_d), .Q(single_q));
  sky130_fd_sc_hd__sdfxtp_1 single_capture (.CLK(gated_clock), .D(single_q), .SCD(scan_in), .SCE(scan_enable), .Q(single_capture_q));
  sky130_fd_sc_hd__inv_1    tail_inverter (.A(single_capture_q), .Y(tail_d));
  sky130_fd_sc_hd__sdfxtp_1 scan_tail (.CLK(gated_clock), .D(tail_d), .SCD(single_capture_q), .SCE(scan_enable), .Q(scan_tail_q));
  sky130_fd_sc_hd__buf_2    scan_buffer (.A(scan_tail_q), .X(scan_out));

  // GATE DRIVEN NET
  // relay_x runs from a buf_2 on the left edge to a register on the right edge.
  sky130_fd_sc_hd__dfrtp_4  relay_register (.CLK(clk), .D(d4), .RESET_B(rst_n), .Q(relay_q));
  sky130_fd_sc_hd__inv_1    relay_inverter (.A(relay_q), .Y(relay_n));
  sky130_fd_sc_hd__dlxtp_1  window_latch (.GATE(clk), .D(d5), .Q(window_q));
  sky130_fd_sc_hd__nand2_1  relay_nand (.A(relay_n), .B(window_q), .Y(relay_d));
  sky130_fd_sc_hd__buf_2    relay_buffer (.A(relay_d), .X(relay_x));
  sky130_fd_sc_hd__dfxtp_1  relay_capture (.CLK(clk), .D(relay_x), .Q(relay_capture_q));
  sky130_fd_sc_hd__dlxtp_1  relay_latch (.GATE(clk), .D(relay_capture_q), .Q(relay_latch_q));
  sky130_fd_sc_hd__buf_2    relay_output (.A(relay_latch_q), .X(q3));
endmodule
