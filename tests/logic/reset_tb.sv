// housnap control reset test
`timescale 1ns/1ps

module reset_tb;
  localparam int CYCLES = 20000;
  localparam int CODE_VALID = 14;
  localparam int OVER = 12;
  localparam int UNDER = 11;

  logic clk = 0, rst_n = 0, start = 0, comp = 0;
  logic [7:0] cell_mask = 0;
  logic [2:0] bank_cell = 0;
  wire [35:0] outputs;

  housnap_control dut (
    .clk, .rst_n, .start, .cell_mask, .comp, .bank_cell,
    .sel(outputs[35:28]), .bus_rst(outputs[27]), .ramp_rst(outputs[26]), .code(outputs[25:18]),
    .code_cell(outputs[17:15]), .code_valid(outputs[CODE_VALID]), .busy(outputs[13]), .over(outputs[OVER]),
    .under(outputs[UNDER]), .bank_code(outputs[10:3]), .bank_over(outputs[2]), .bank_under(outputs[1]),
    .bank_valid(outputs[0])
  );

  always #5 clk = ~clk;

  int seed = 4242;
  int unknowns = 0;
  int samples = 0;
  int comp_rate = 0;
  int codes [3];
  bit counting = 0;

  // count unknown output bits
  task automatic count_unknowns(input string moment);
    samples++;
    foreach (outputs[bit_index])
      if ($isunknown(outputs[bit_index])) begin
        unknowns++;
        if (unknowns <= 20) $display("unknown output bit %0d %s at %0.1f ns", bit_index, moment, $realtime);
      end
  endtask

  always @(posedge clk) if (counting) count_unknowns("at a rising edge");
  always @(negedge clk) if (counting) count_unknowns("at a falling edge");

  // tally the codes by flag
  always @(posedge clk) if (outputs[CODE_VALID] === 1'b1) codes[outputs[OVER] ? 2 : outputs[UNDER] ? 1 : 0]++;

  // drive random inputs between edges
  // The comparator is high on none, 2 or 128 of every 256 cycles over stretches of 500 cycles, so that
  // conversions end under, in the window and over.
  task automatic random_inputs(input int cycle);
    if (cycle % 500 == 0)
      case ($unsigned($random(seed)) % 3)
        0: comp_rate = 0;
        1: comp_rate = 2;
        default: comp_rate = 128;
      endcase
    start = $unsigned($random(seed)) % 64 == 0;
    cell_mask = $random(seed);
    comp = $unsigned($random(seed)) % 256 < comp_rate;
    bank_cell = $random(seed);
  endtask

  initial begin
    repeat (3) @(negedge clk);

    // release reset between edges
    #2 rst_n = 1;
    count_unknowns("as reset is released");
    counting = 1;
    $display("reset released at %0.1f ns", $realtime);

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge clk);
      random_inputs(cycle);

      // assert reset again halfway, within a readout
      if (cycle == CYCLES / 2) begin
        #1 rst_n = 0;
        #12 rst_n = 1;
        count_unknowns("as reset is released");
        $display("reset asserted again and released at %0.1f ns", $realtime);
      end
    end

    $display("%0d codes in the window, %0d under, %0d over", codes[0], codes[1], codes[2]);
    $display("reset_tb done: %0d unknown output bits in %0d samples of every output", unknowns, samples);
    $finish;
  end
endmodule
