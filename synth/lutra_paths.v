// ---------------------------------------------------------------------------
// lutra_paths.v  Registered design for the timed-path check
// ---------------------------------------------------------------------------
// The shift register and the tail flop are inferred, and dfflibmap maps them
// to the reset flop with the fewest pins. The bank flops are instantiated by
// name so that every cell of the subset starts and ends a register path.
module lutra_paths (clk, rst_n, din, tap, dout, bout, bout_n, tout);
  input  clk;
  input  rst_n;
  input  din;
  output tap;
  output dout;
  output bout;
  output bout_n;
  output tout;

  reg  sr0, sr1, sr2;
  reg  tail;
  wire b0_qn, b1_q;

  // shift register, sr1 fanning out to sr2, bank0 and the loaded tap port
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      {sr2, sr1, sr0} <= 3'b000;
    else
      {sr2, sr1, sr0} <= {sr1, sr0, din};

  // bank, Q_N of bank0 launching into bank1
  sg13g2_dfrbp_1 bank0 (.CLK(clk), .RESET_B(rst_n), .D(sr1),   .Q(bout), .Q_N(b0_qn));
  sg13g2_dfrbp_1 bank1 (.CLK(clk), .RESET_B(rst_n), .D(b0_qn), .Q(b1_q), .Q_N(bout_n));

  // Q of bank1 captured again
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      tail <= 1'b0;
    else
      tail <= b1_q;

  assign tap  = sr1;
  assign dout = sr2;
  assign tout = tail;
endmodule
