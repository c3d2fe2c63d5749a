// housnap model sweep and staircase
`timescale 1ns/1ps

module housnap_model_bench;
  localparam real LSB = 3.125e-3;
  localparam real PHASE_WIDTH = 5.5;
  localparam real SPACING = 2.0;
  localparam real STEP_LEAD = 0.9;

  real rail = 0.0, iref = 5.1e-6, vrst = 1.32;
  logic [7:0] phase = 8'd0;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [7:0] cell_mask = 8'd0;
  logic [2:0] bank_cell = 3'd0;
  wire [7:0] code, bank_code;
  wire [2:0] code_cell;
  wire code_valid, busy, over, under, bank_over, bank_under, bank_valid;

  real levels [8];
  real input_level;
  int conversions = 0;
  int reported = 0;

  housnap_model model (
    .rail, .iref, .vrst, .phase, .clk, .rst_n, .start, .cell_mask, .bank_cell, .code, .code_cell, .code_valid, .busy,
    .over, .under, .bank_code, .bank_over, .bank_under, .bank_valid
  );

  always #5 clk = ~clk;

  // time the comparator's first rise after each ramp release
  realtime released_at = 0.0;
  real crossing_ns = -1.0;

  always @(negedge model.ramp_rst) begin
    released_at = $realtime;
    crossing_ns = -1.0;
  end

  always @(posedge model.comp)
    if (model.ramp_rst === 1'b0 && crossing_ns < 0) crossing_ns = $realtime - released_at;

  // report each code with the input it was given
  always @(posedge clk)
    if (code_valid) begin
      if (crossing_ns < 0) $display("MODEL_CROSSING cell=%0d after_release_ns=none", code_cell);
      else $display("MODEL_CROSSING cell=%0d after_release_ns=%.4f", code_cell, crossing_ns);
      $display("MODEL_CODE input_v=%.9f cell=%0d code=%0d over=%0d under=%0d expected=%0d", levels[code_cell], code_cell,
               code, over, under, model.expected_code_of(levels[code_cell], code_cell));
      reported++;
    end

  // sample levels[k] into cell k at first + 2k ns, each level set 0.9 ns before its sample
  task automatic burst(input real first);
    for (int step = 0; step <= 200; step++) begin
      real now = first - 6.0 + 0.1 * step;
      int current = 0;
      if (now > $realtime) #(now - $realtime);
      for (int index = 0; index < 8; index++) begin
        phase[index] = now >= first + SPACING * index - PHASE_WIDTH && now < first + SPACING * index;
        if (now >= first + SPACING * index - STEP_LEAD - 1e-6) current = index;
      end
      rail = levels[current];
    end
  endtask

  // convert the masked cells and wait for the readout to end
  task automatic convert(input logic [7:0] mask);
    int expected = reported + $countones(mask);
    @(negedge clk);
    cell_mask = mask;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait (!busy);
    @(posedge clk);
    @(negedge clk);
    if (reported != expected) $fatal(1, "MODEL_ERROR %0d codes reported, %0d expected", reported, expected);
    conversions++;
  endtask

  // find the lowest rail level that is not under
  function automatic real first_edge;
    real low = 0.0, high = 2.0;
    if (model.expected_code(low) != -1 || model.expected_code(high) != 256) $fatal(1, "MODEL_ERROR no window between 0 and 2 V");
    repeat (40) begin
      real middle = (low + high) / 2;
      if (model.expected_code(middle) == -1) low = middle;
      else high = middle;
    end
    return high;
  endfunction

  initial begin
    string mode;
    real step, level, lowest;
    int mask, target, overs, count;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "MODEL_ERROR give +mode=sweep or +mode=staircase");
    void'($value$plusargs("iref=%f", iref));
    void'($value$plusargs("vrst=%f", vrst));
    #300 rst_n = 1'b1;
    #100;

    // sweep from below the first edge until over is read for a whole code
    if (mode == "sweep") begin
      if (!$value$plusargs("step=%f", step) || step <= 0 || step > LSB) $fatal(1, "MODEL_ERROR give +step= up to one LSB");
      lowest = first_edge() - 4 * LSB;
      overs = 0;
      count = 0;
      while (overs * step < LSB) begin
        level = lowest + count * step;
        if (level > 2.0) $fatal(1, "MODEL_ERROR no over flag below 2 V");
        for (int index = 0; index < 8; index++) levels[index] = level;
        burst($realtime + 20);
        convert(8'(1 << (count % 8)));
        if (conversions == 1 && !model.under) $fatal(1, "MODEL_ERROR the sweep starts inside the window");
        overs = model.over ? overs + 1 : 0;
        count++;
      end
    end

    // a staircase into all eight cells, then one readout of the masked cells
    else if (mode == "staircase") begin
      for (int index = 0; index < 8; index++) begin
        string name;
        $sformat(name, "level%0d=%%f", index);
        if (!$value$plusargs(name, level)) $fatal(1, "MODEL_ERROR give +level%0d=", index);
        levels[index] = level;
      end
      if (!$value$plusargs("mask=%d", mask) || mask < 1 || mask > 255) $fatal(1, "MODEL_ERROR give +mask= from 1 to 255");
      burst(500);
      #(700 - $realtime);
      convert(8'(mask));
    end
    else $fatal(1, "MODEL_ERROR unknown mode %s", mode);
    $display("MODEL_DONE conversions=%0d codes=%0d", conversions, reported);
    $finish;
  end
endmodule
