// housnap control inside ngspice
`timescale 1ns/1ps

module housnap_cosim (
  input  wire clk,
  input  wire rst_n,
  input  wire start,
  input  wire comp,
  input  wire mask0, mask1, mask2, mask3, mask4, mask5, mask6, mask7,
  output wire sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7,
  output wire bus_rst,
  output wire ramp_rst,
  output wire busy,
  output wire code_valid
);

  wire [7:0] sel;
  wire [7:0] code;
  wire [2:0] code_cell;
  wire over;
  wire under;

  // delay start and the mask as the chip's launching register would
  // The decks change them on a rising clock edge, where the control could take start at that edge in one process
  // and at the next in another, and lose its rising edge. The 0.2 ns is the least input delay of the constraints.
  wire       start_launched;
  wire [7:0] mask_launched;

  assign #0.2 start_launched = start;
  assign #0.2 mask_launched = {mask7, mask6, mask5, mask4, mask3, mask2, mask1, mask0};

  housnap_control control (
    .clk(clk), .rst_n(rst_n), .start(start_launched),
    .cell_mask(mask_launched),
    .comp(comp), .sel(sel), .bus_rst(bus_rst), .ramp_rst(ramp_rst),
    .code(code), .code_cell(code_cell), .code_valid(code_valid),
    .busy(busy), .over(over), .under(under),
    .bank_cell(3'd0), .bank_code(), .bank_over(), .bank_under(), .bank_valid()
  );

  assign {sel7, sel6, sel5, sel4, sel3, sel2, sel1, sel0} = sel;

  // report each code
  always @(posedge clk)
    if (code_valid)
      $display("HOUSNAP_CODE cell=%0d code=%0d over=%0d under=%0d time_ns=%0.3f", code_cell, code, over, under, $realtime);

endmodule
