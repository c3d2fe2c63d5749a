// Kit clock gate for gate-level runs

// Yosys cannot build sg13g2_lgcp_1 from its Liberty, which describes it by a state table. This is the same latch
// and AND: the latch follows GATE while CLK is low, and GCLK is CLK while the latch holds 1.
module sg13g2_lgcp_1 (
  input  CLK,
  input  GATE,
  output GCLK
);

  reg open;

  always @(CLK or GATE)
    if (!CLK) open <= GATE;

  assign GCLK = CLK & open;

endmodule
