// housnap clock gate on the kit's cell

// The flow reads this file in place of logic/housnap_clock_gate.sv. sg13g2_lgcp_1 is the same latch and AND,
// and the timer and the clock tree builder know it as a clock gate.
module housnap_clock_gate (
  input  clk,
  input  enable,
  output gated
);

  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));

endmodule
