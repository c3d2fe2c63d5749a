// housnap clock gate

module housnap_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic open;

  // Hold the enable while the clock is high, so that the gated clock never glitches
  always_latch
    if (!clk) open <= enable;

  assign gated = clk && open;

endmodule
