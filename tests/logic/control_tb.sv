// housnap control testbench
`timescale 1ns/1ps

module control_tb;
  logic clk = 0;
  logic rst_n = 0;
  logic start = 0;
  logic [7:0] cell_mask = 0;
  logic comp = 0;
  logic [7:0] sel;
  logic bus_rst, ramp_rst, code_valid, busy, over, under;
  logic [7:0] code;
  logic [2:0] code_cell;
  logic [2:0] bank_cell = 0;
  logic [7:0] bank_code;
  logic bank_over, bank_under, bank_valid;
  int crossing [8];
  int failures = 0;
  int seen = 0;
  int expected [8];
  int expected_cycles [8];
  logic [1:0] flags [8];
  realtime released_at;
  realtime cell_began;
  localparam int LEAD = 19;
  localparam int RAMP_TICK = 6;
  localparam int CELL_CYCLES = RAMP_TICK + 256 + LEAD + 1;

  housnap_control dut (.*);

  always #5 clk = ~clk;

  function automatic void fail(input string text);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, text);
  endfunction

  // model the comparator rising a set number of cycles after release
  always @(negedge ramp_rst) released_at = $realtime;
  always @(posedge clk) begin
    if (ramp_rst || sel == 0) comp <= 0;
    else if (crossing[$clog2(sel)] >= 0 && $realtime - released_at >= crossing[$clog2(sel)] * 10.0 - 1.0) comp <= 1;
  end

  // check each code and the length of its conversion
  always @(posedge busy) cell_began = $realtime;
  always @(posedge code_valid) begin : length
    int cycles;
    cycles = $rtoi(($realtime - cell_began) / 10.0 + 0.5);
    cell_began = $realtime;
    if (cycles != expected_cycles[code_cell])
      fail($sformatf("cell %0d took %0d cycles, expected %0d", code_cell, cycles, expected_cycles[code_cell]));
  end

  always @(posedge clk)
    if (code_valid) begin
      seen++;
      if (code !== expected[code_cell] || {over, under} !== flags[code_cell])
        fail($sformatf("cell %0d code %0d over %0d under %0d, expected %0d flags %b", code_cell, code, over, under,
                       expected[code_cell], flags[code_cell]));
      else
        $display("cell %0d code %0d over %0d under %0d", code_cell, code, over, under);
    end

  // check the switch sequence: never select and reset the bus together
  always @(posedge clk)
    if (busy && bus_rst && sel != 0) fail("bus reset while cell selected");

  // read the code bank by cell
  task automatic check_bank(input logic [7:0] valid);
    for (int k = 0; k < 8; k++) begin
      bank_cell = 3'(k);
      #1;
      if (bank_valid !== valid[k])
        fail($sformatf("bank cell %0d valid %b, expected %b", k, bank_valid, valid[k]));
      else if (bank_valid && (bank_code !== expected[k] || {bank_over, bank_under} !== flags[k]))
        fail($sformatf("bank cell %0d code %0d flags %b%b, expected %0d flags %b", k, bank_code, bank_over,
                       bank_under, expected[k], flags[k]));
    end
  endtask

  // release reset 2 ns after a falling edge, so that the control leaves reset at the second rising edge after it
  task automatic release_reset();
    rst_n = 0;
    repeat (2) @(negedge clk);
    #2 rst_n = 1;
    @(negedge clk);
  endtask

  initial begin
    // set crossings in cycles after release; the latched count is two synchroniser cycles later
    crossing = '{LEAD - 5, LEAD - 2, 255 + LEAD - 2, 150, 0, 0, 0, 0};
    for (int k = 0; k < 8; k++) begin
      expected[k] = 255 - (crossing[k] + 2 - LEAD);
      flags[k] = 2'b00;
      expected_cycles[k] = RAMP_TICK + crossing[k] + 2 + 3 < CELL_CYCLES ? RAMP_TICK + crossing[k] + 2 + 3 : CELL_CYCLES;
    end
    expected[0] = 255; flags[0] = 2'b10;
    expected[7] = 0; flags[7] = 2'b01;
    crossing[7] = -1;
    expected_cycles[7] = CELL_CYCLES;
    cell_mask = 8'b1000_1111;

    // ignore a start high at the third edge after release
    // The control leaves reset at the second edge and takes start as high until it has seen it low, so this start
    // begins a readout only if the control left reset early.
    release_reset();
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    repeat (3) @(negedge clk);
    if (busy !== 1'b0) fail("a start at the third edge after release began a readout");

    // begin the readout with a start that rises at the fourth edge after release
    release_reset();
    repeat (2) @(negedge clk);
    start = 1;
    @(negedge clk) start = 0;
    if (busy !== 1'b1) fail("a start at the fourth edge after release was ignored");

    // ignore a start edge while busy, and a start held high past the end
    repeat (50) @(negedge clk);
    cell_mask = 8'b0100_0000;
    start = 1;
    wait (!busy);
    repeat (20) @(negedge clk) if (busy !== 1'b0) fail("a start held high began another readout");
    start = 0;
    if (seen != 5) fail($sformatf("%0d codes, expected 5", seen));
    check_bank(8'b1000_1111);

    // a start with an empty mask begins nothing and clears the bank
    @(negedge clk);
    cell_mask = 8'd0;
    start = 1;
    @(negedge clk) start = 0;
    repeat (5) @(negedge clk) if (busy !== 1'b0) fail("a start with an empty mask began a readout");
    check_bank(8'd0);

    if (failures == 0) $display("LOGIC PASS");
    else $display("LOGIC FAIL %0d", failures);
    $finish;
  end

  // stop a hung run
  initial begin
    #20us;
    $display("LOGIC FAIL timeout");
    $finish;
  end
endmodule
