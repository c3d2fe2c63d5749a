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
  logic [1:0] flags [8];
  realtime released_at;
  localparam int LEAD = 19;

  housnap_control dut (.*);

  always #5 clk = ~clk;

  // model the comparator rising a set number of cycles after release
  always @(negedge ramp_rst) released_at = $realtime;
  always @(posedge clk) begin
    if (ramp_rst || sel == 0) comp <= 0;
    else if (crossing[$clog2(sel)] >= 0 && $realtime - released_at >= crossing[$clog2(sel)] * 10.0 - 1.0) comp <= 1;
  end

  // check each code
  always @(posedge clk)
    if (code_valid) begin
      seen++;
      if (code !== expected[code_cell] || {over, under} !== flags[code_cell]) begin
        failures++;
        $display("FAIL cell %0d code %0d over %0d under %0d, expected %0d flags %b", code_cell, code, over, under,
                 expected[code_cell], flags[code_cell]);
      end else
        $display("cell %0d code %0d over %0d under %0d", code_cell, code, over, under);
    end

  // check the switch sequence: never select and reset the bus together
  always @(posedge clk)
    if (busy && bus_rst && sel != 0) begin
      failures++;
      $display("FAIL bus reset while cell selected at %t", $realtime);
    end

  initial begin
    // set crossings in cycles after release; the latched count is two synchroniser cycles later
    crossing = '{LEAD - 5, LEAD - 2, 255 + LEAD - 2, 150, 0, 0, 0, 0};
    for (int k = 0; k < 8; k++) begin
      expected[k] = 255 - (crossing[k] + 2 - LEAD);
      flags[k] = 2'b00;
    end
    expected[0] = 255; flags[0] = 2'b10;
    expected[7] = 0; flags[7] = 2'b01;
    crossing[7] = -1;

    repeat (3) @(posedge clk);
    rst_n = 1;
    cell_mask = 8'b1000_1111;
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;

    // ignore a start while busy
    repeat (50) @(negedge clk);
    cell_mask = 8'b0100_0000;
    start = 1;
    @(negedge clk) start = 0;

    wait (!busy);
    repeat (5) @(posedge clk);
    if (seen != 5) begin
      failures++;
      $display("FAIL %0d codes, expected 5", seen);
    end

    // read the code bank by cell
    for (int k = 0; k < 8; k++) begin
      bank_cell = 3'(k);
      #1;
      if (bank_valid !== (k <= 3 || k == 7)) begin
        failures++;
        $display("FAIL bank cell %0d valid %b", k, bank_valid);
      end else if (bank_valid && (bank_code !== expected[k] || {bank_over, bank_under} !== flags[k])) begin
        failures++;
        $display("FAIL bank cell %0d code %0d flags %b%b, expected %0d flags %b", k, bank_code, bank_over, bank_under,
                 expected[k], flags[k]);
      end
    end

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
