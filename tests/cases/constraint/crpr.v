// Two case flops clocked through a buffer whose late and early delays differ.
module crpr (clk, s, d, q);
  input clk, s, d;
  output q;
  wire gclk, launch_q;

  clock_buffer buffer (.A(clk), .S(s), .X(gclk));
  flop launch (.CLK(gclk), .D(d), .Q(launch_q));
  flop capture (.CLK(gclk), .D(launch_q), .Q(q));
endmodule
