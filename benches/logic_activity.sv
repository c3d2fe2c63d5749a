// housnap control activity over one conversion
`timescale 1ns/1ps

module logic_activity;

  localparam int CELL = 3;
  localparam int RAMP_TICK = 6;
  // The comparator trips 147 counts after the ramp is released, near the middle of the code range.
  localparam int CROSSING = 147;
  localparam int EXPECTED_CODE = 126;
  // The crossing latches count 148, and the conversion ends two cycles later.
  localparam int CELL_CYCLES = RAMP_TICK + 148 + 3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       comp = 1'b0;
  logic [7:0] cell_mask = 8'(1 << CELL);
  logic [2:0] bank_cell = 3'(CELL);
  wire  [7:0] sel;
  wire        bus_rst;
  wire        ramp_rst;
  wire  [7:0] code;
  wire  [2:0] code_cell;
  wire        code_valid;
  wire        busy;
  wire        over;
  wire        under;
  wire  [7:0] bank_code;
  wire        bank_over;
  wire        bank_under;
  wire        bank_valid;
  string      vcd;
  realtime    began;

  housnap_control control (.*);

  always #5 clk = !clk;

  // stop on an output that differs from its expected value or is unknown
  task automatic expect_outputs(input string moment, input logic [7:0] want_sel, input logic want_bus_rst,
                                input logic want_ramp_rst, input logic want_busy, input logic want_valid);
    if (sel !== want_sel || bus_rst !== want_bus_rst || ramp_rst !== want_ramp_rst || busy !== want_busy ||
        code_valid !== want_valid)
      $fatal(1, "activity: %s, sel %b bus reset %b ramp reset %b busy %b code_valid %b", moment, sel, bus_rst,
             ramp_rst, busy, code_valid);
  endtask

  task automatic expect_code(input string moment, input logic want_valid);
    if (code_cell !== 3'(CELL) || code !== 8'(EXPECTED_CODE) || over !== 1'b0 || under !== 1'b0 ||
        bank_code !== 8'(EXPECTED_CODE) || bank_over !== 1'b0 || bank_under !== 1'b0 || bank_valid !== want_valid)
      $fatal(1, "activity: %s, cell %b code %b over %b under %b, bank code %b over %b under %b valid %b", moment,
             code_cell, code, over, under, bank_code, bank_over, bank_under, bank_valid);
  endtask

  // drive the inputs on falling edges
  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "activity: give +vcd=PATH");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // wait out the reset synchroniser, with start low at an edge after it
    repeat (4) @(negedge clk);
    expect_outputs("idle after reset", 8'd0, 1'b1, 1'b1, 1'b0, 1'b0);
    if (code !== 8'd0 || code_cell !== 3'd0 || over !== 1'b0 || under !== 1'b0 || bank_code !== 8'd0 ||
        bank_over !== 1'b0 || bank_under !== 1'b0 || bank_valid !== 1'b0)
      $fatal(1, "activity: code or bank not cleared by reset");
    start = 1'b1;

    // record from the edge that starts the conversion
    @(posedge clk);
    began = $realtime;
    $dumpfile(vcd);
    $dumpvars(0, control);
    $display("activity: conversion of cell %0d starts at %0.1f ns", CELL, began);
    @(negedge clk);
    start = 1'b0;
    expect_outputs("after the start", 8'd0, 1'b1, 1'b1, 1'b1, 1'b0);

    // trip the comparator, and let the ramp reset clear it
    @(negedge ramp_rst);
    @(negedge clk);
    expect_outputs("after the ramp release", 8'(1 << CELL), 1'b0, 1'b0, 1'b1, 1'b0);
    repeat (CROSSING - 1) @(negedge clk);
    comp = 1'b1;
    @(posedge ramp_rst);
    #2 comp = 1'b0;
  end

  // check the code and stop where busy falls, so that the record holds exactly one conversion
  initial begin
    wait (busy === 1'b1);
    @(negedge busy);
    #0;
    $display("activity: cell %0d code %0d over %0d under %0d", code_cell, code, over, under);
    expect_outputs("as busy falls", 8'd0, 1'b1, 1'b1, 1'b0, 1'b1);
    expect_code("as busy falls", 1'b1);
    if ($realtime - began != CELL_CYCLES * 10.0)
      $fatal(1, "activity: the conversion took %0.1f ns, expected %0d cycles", $realtime - began, CELL_CYCLES);
    $display("activity: recorded %0.1f ns", $realtime - began);
    $finish;
  end

  // stop a hung run
  initial begin
    #10us;
    $fatal(1, "activity: busy never fell");
  end

endmodule
