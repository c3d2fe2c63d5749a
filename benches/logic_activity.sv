// housnap control activity over one conversion
`timescale 1ns/1ps

module logic_activity;

  localparam int CELL = 3;
  localparam int CELL_TICKS = 288;
  // The comparator trips 147 counts after the ramp is released, near the middle of the code range.
  localparam int CROSSING = 147;
  localparam int EXPECTED_CODE = 126;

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

  // Drive the inputs on falling edges
  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "activity: give +vcd=PATH");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b1;

    // Record from the edge that starts the conversion
    @(posedge clk);
    began = $realtime;
    $dumpfile(vcd);
    $dumpvars(0, control);
    $display("activity: conversion of cell %0d starts at %0.1f ns", CELL, began);
    @(negedge clk);
    start = 1'b0;

    // Trip the comparator, and let the ramp reset clear it
    @(negedge ramp_rst);
    repeat (CROSSING) @(negedge clk);
    comp = 1'b1;
    @(posedge ramp_rst);
    #2 comp = 1'b0;
  end

  // Check the code and stop one cell time after the start
  initial begin
    @(posedge code_valid);
    #1;
    $display("activity: cell %0d code %0d over %0d under %0d", code_cell, code, over, under);
    if (code_cell != 3'(CELL) || code != 8'(EXPECTED_CODE) || over || under)
      $fatal(1, "activity: expected cell %0d code %0d", CELL, EXPECTED_CODE);
    wait ($realtime >= began + CELL_TICKS * 10.0);
    if (busy) $fatal(1, "activity: still busy one cell time after the start");
    $display("activity: recorded %0.1f ns", $realtime - began);
    $finish;
  end

endmodule
