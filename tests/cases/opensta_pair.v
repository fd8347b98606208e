// ---------------------------------------------------------------------------
// opensta_pair.v  Two subset flops in series for OpenSTA
// ---------------------------------------------------------------------------
module opensta_pair (clk, rst_n, d, q);
  input  clk;
  input  rst_n;
  input  d;
  output q;

  wire   middle;
  wire   middle_n;

  sg13g2_dfrbp_1  first  (.CLK(clk), .D(d),      .RESET_B(rst_n), .Q(middle), .Q_N(middle_n));
  sg13g2_dfrbpq_2 second (.CLK(clk), .D(middle), .RESET_B(rst_n), .Q(q));
endmodule
