// housnap control in its d_cosim wrapper
`timescale 1ns/1ps

module cosim_tb;
  logic clk = 0, rst_n = 0, start = 0, comp = 0;
  wire [7:0] sel;
  wire bus_rst, ramp_rst, busy, code_valid;

  housnap_cosim dut (
    .clk, .rst_n, .start, .comp, .mask0(1'b1), .mask1(1'b0), .mask2(1'b0), .mask3(1'b0), .mask4(1'b0), .mask5(1'b0),
    .mask6(1'b0), .mask7(1'b0), .sel0(sel[0]), .sel1(sel[1]), .sel2(sel[2]), .sel3(sel[3]), .sel4(sel[4]),
    .sel5(sel[5]), .sel6(sel[6]), .sel7(sel[7]), .bus_rst, .ramp_rst, .busy, .code_valid
  );

  always #5 clk = ~clk;

  // change start on rising edges, as the decks do
  initial begin
    #52 rst_n = 1;
    repeat (5) @(posedge clk);
    start = 1;
    repeat (2) @(posedge clk);
    start = 0;
    @(negedge clk);
    if (busy === 1'b1) $display("COSIM PASS");
    else $display("COSIM FAIL: busy %b after a start on a rising edge", busy);
    $finish;
  end
endmodule
