// housnap bench around the model
`timescale 1ns/1ps

module housnap_tb;
  localparam real IREF = 5e-6;
  localparam real VRST = 1.32;
  localparam real SAMPLE_SPACING = 2.0;
  localparam real CLOCK_PERIOD = 10.0;
  localparam int RAMP_TICK = 6;
  localparam int AFTER_END = 20;
  localparam int EDGES = 512;
  localparam real BEYOND = 0.02;
  localparam int READOUTS = 10;
  localparam int RESETS = 2;

  logic clk = 0;
  logic rst_n = 0;
  logic start = 0;
  logic [7:0] phase = '1;
  logic [7:0] cell_mask = 0;
  logic [2:0] bank_cell = 0;
  real rail = 0.9;
  real iref = IREF;
  real vrst = VRST;
  logic [7:0] code;
  logic [2:0] code_cell;
  logic code_valid, busy, over, under;
  logic [7:0] bank_code;
  logic bank_over, bank_under, bank_valid;

  housnap_model dut (.*);

  always #5 clk = ~clk;

  int seed = 20117;
  int failures = 0;
  int checks = 0;
  int coincidences = 0;
  int lead;
  int cell_cycles;
  real tolerance;
  real window_low, window_high, lsb;

  // capture and readout state
  real level [8];
  logic [7:0] over_due, under_due;
  int due_cells [$];
  logic [7:0] reported_code [8];
  logic [1:0] reported_flags [8];
  realtime cell_began = 0;
  realtime cell_ended = 0;

  // comparator samples by clock edge, edge 0 being the ramp release
  bit measuring = 0;
  int edge_index;
  logic sample_high [-1:EDGES];
  logic sample_unsure [-1:EDGES];
  logic last_high, prior_high, last_unsure, prior_unsure;
  realtime last_edge_at = -1.0;
  realtime comp_changed_at = -1.0;

  function automatic void fail(input string text);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, text);
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  // sample the comparator as the synchroniser does
  // A change of comp_out in the same time step as an edge may reach the first flop before or after it, so the
  // sample is marked unsure and both outcomes are accepted.
  always @(posedge clk) begin
    prior_high = last_high;
    prior_unsure = last_unsure;
    last_high = dut.analog.comp_out;
    last_unsure = comp_changed_at == $realtime;
    last_edge_at = $realtime;
    if (measuring && edge_index < EDGES) begin
      edge_index++;
      sample_high[edge_index] = last_high;
      sample_unsure[edge_index] = last_unsure;
      if (last_unsure) coincidences++;
      if ($isunknown(last_high)) fail($sformatf("comparator output unknown at edge %0d", edge_index));
    end
  end

  always @(dut.analog.comp_out) begin
    comp_changed_at = $realtime;
    if ($realtime == last_edge_at) begin
      last_unsure = 1;
      if (measuring) begin
        sample_unsure[edge_index] = 1;
        coincidences++;
      end
    end
  end

  // start counting edges at the ramp release
  always @(negedge dut.control.ramp_rst) begin
    if (measuring) fail("ramp released again with no code reported");
    measuring = 1;
    edge_index = 0;
    sample_high[-1] = prior_high;
    sample_unsure[-1] = prior_unsure;
    sample_high[0] = last_high;
    sample_unsure[0] = last_unsure;
  end

  always @(negedge rst_n) measuring = 0;

  // time each conversion from the edge that begins it to the edge that ends it
  always @(posedge busy) cell_began = $realtime;
  always @(posedge code_valid) cell_ended = $realtime;

  // check the analog switches
  always @(posedge clk)
    if (rst_n) begin
      if ($countones(dut.control.sel) > 1) fail($sformatf("cells %b selected together", dut.control.sel));
      if (dut.control.bus_rst && dut.control.sel != 0) fail("bus reset closed on a selected cell");
    end

  // list the counts that the comparator allows
  // The first flop takes comp at edge n, the second at n + 1, and the counter latches tick - RAMP_TICK = n + 1 at
  // edge n + 2. A crossing later than count 256 + LEAD - 1 is dropped with the end of the cell and reads under.
  int counts [$];
  bit under_allowed;

  task automatic allow_counts();
    counts = {};
    under_allowed = 1;
    for (int n = -1; n <= edge_index && n + 1 <= 256 + lead - 1; n++) begin
      if (sample_high[n] === 1'b1 || sample_unsure[n]) counts.push_back(n + 1);
      if (sample_high[n] === 1'b1 && !sample_unsure[n]) begin
        under_allowed = 0;
        break;
      end
    end
  endtask

  function automatic string count_list();
    string text = under_allowed ? "none" : "";
    foreach (counts[i]) text = {text, text.len() ? " or " : "", $sformatf("%0d", counts[i])};
    return text;
  endfunction

  function automatic bit code_fits_count(input int count);
    if (count < lead) return over && !under && code == 8'd255;
    return !over && !under && code == 8'(255 - (count - lead));
  endfunction

  // cycles of a conversion that latches a count, which ends two cycles after the latch or at the last count
  function automatic int cycles_for_count(input int count);
    return RAMP_TICK + count + 3 < cell_cycles ? RAMP_TICK + count + 3 : cell_cycles;
  endfunction

  // cycles that a readout of the present levels takes at least, from the model's codes less the tolerance
  function automatic int shortest_readout(input logic [7:0] mask);
    int code_now, total = 0;
    for (int k = 0; k < 8; k++)
      if (mask[k]) begin
        code_now = dut.expected_code_of(level[k], k);
        total += code_now < 0 ? cell_cycles : cycles_for_count(255 - code_now + lead - $rtoi(tolerance) - 1);
      end
    return total;
  endfunction

  // check each code as it is reported
  always @(posedge clk)
    if (code_valid === 1'b1) begin : check_code
      bit matched, timed;
      int expected, reading, cycles;
      string length_list;

      checks++;
      if (due_cells.size() == 0) fail($sformatf("code for cell %0d when none is due", code_cell));
      else begin
        if (code_cell !== due_cells[0]) fail($sformatf("code for cell %0d, cell %0d due", code_cell, due_cells[0]));
        void'(due_cells.pop_front());
      end
      reported_code[code_cell] = code;
      reported_flags[code_cell] = {over, under};
      cycles = $rtoi((cell_ended - cell_began) / CLOCK_PERIOD + 0.5);
      cell_began = cell_ended;

      // compare with the comparator edge, and the conversion's length with the count that it latched
      if (!measuring) fail($sformatf("code for cell %0d with no ramp release", code_cell));
      else begin
        allow_counts();
        matched = under_allowed && under && !over && code == 8'd0;
        timed = matched && cycles == cell_cycles;
        length_list = under_allowed ? $sformatf("%0d", cell_cycles) : "";
        foreach (counts[i])
          if (code_fits_count(counts[i])) begin
            matched = 1;
            timed |= cycles == cycles_for_count(counts[i]);
            length_list = {length_list, length_list.len() ? " or " : "", $sformatf("%0d", cycles_for_count(counts[i]))};
          end
        checks++;
        if (!matched)
          fail($sformatf("cell %0d code %0d over %b under %b, the comparator gives count %s (lead %0d)",
                         code_cell, code, over, under, count_list(), lead));
        else if (!timed)
          fail($sformatf("cell %0d took %0d cycles, its count %s gives %s", code_cell, cycles, count_list(), length_list));
      end
      measuring = 0;

      // compare with the model's noiseless code
      expected = dut.expected_code_of(level[code_cell], code_cell);
      reading = over ? 256 : under ? -1 : int'(code);
      checks++;
      if ((reading > expected ? reading - expected : expected - reading) > tolerance)
        fail($sformatf("cell %0d at %0.4f V reads %0d, model expects %0d within %0.1f", code_cell,
                       level[code_cell], reading, expected, tolerance));
      if (over_due[code_cell] && !over) fail($sformatf("cell %0d at %0.4f V not flagged over", code_cell, level[code_cell]));
      if (under_due[code_cell] && !under) fail($sformatf("cell %0d at %0.4f V not flagged under", code_cell, level[code_cell]));
      $display("  cell %0d at %0.4f V: code %0d over %b under %b, expected %0d, %0d cycles", code_cell,
               level[code_cell], code, over, under, expected, cycles);
    end

  // sample the levels into the eight cells, 2 ns apart
  // Each cell holds the rail one aperture delay after its phase falls, up to 0.63 ns at slow_cold, so the next
  // level comes 1 ns after the edge.
  task automatic capture();
    phase = '1;
    rail = level[0];
    #200;
    for (int k = 0; k < 8; k++) begin
      phase[k] = 0;
      #1.0;
      if (k < 7) rail = level[k + 1];
      #(SAMPLE_SPACING - 1.0);
    end
    #100;
  endtask

  // read the bank by cell
  task automatic check_bank(input logic [7:0] valid);
    for (int k = 0; k < 8; k++) begin
      bank_cell = 3'(k);
      #1;
      checks++;
      if (bank_valid !== valid[k]) fail($sformatf("bank cell %0d valid %b, expected %b", k, bank_valid, valid[k]));
      else if (valid[k] && (bank_code !== reported_code[k] || {bank_over, bank_under} !== reported_flags[k]))
        fail($sformatf("bank cell %0d holds code %0d flags %b%b, reported %0d flags %b", k, bank_code, bank_over,
                       bank_under, reported_code[k], reported_flags[k]));
    end
  endtask

  // convert the masked cells, with a start or a reset at a given cycle
  // With hold set, the start that begins the readout stays high through its end and for AFTER_END cycles more.
  task automatic readout(input logic [7:0] mask, input int start_at, input logic [7:0] other_mask, input int reset_at,
                         input bit hold = 0);
    int limit, cycle;
    string title;

    due_cells = {};
    for (int k = 0; k < 8; k++) if (mask[k]) due_cells.push_back(k);
    limit = due_cells.size() * cell_cycles + 10;
    title = $sformatf("readout of cells %b", mask);
    if (start_at >= 0) title = {title, $sformatf(", start of cells %b at cycle %0d", other_mask, start_at)};
    if (reset_at >= 0) title = {title, $sformatf(", reset at cycle %0d", reset_at)};
    if (hold) title = {title, ", start held high"};
    $display("%s", title);

    @(negedge clk);
    cell_mask = mask;
    start = 1;
    @(negedge clk);
    start = hold;
    checks++;
    if (busy !== 1'b1) fail("busy not set by start");

    for (cycle = 0; busy === 1'b1 && cycle < limit; cycle++) begin
      @(negedge clk);
      start = hold;
      if (cycle == start_at) begin
        checks++;
        if (busy !== 1'b1) fail($sformatf("readout ended before the start at cycle %0d", start_at));
        else begin
          cell_mask = other_mask;
          start = 1;
        end
      end
      if (cycle == reset_at) begin
        #2.3;
        reset_in_readout();
        return;
      end
    end

    if (reset_at >= 0) fail($sformatf("readout ended before the reset at cycle %0d", reset_at));

    checks++;
    if (busy === 1'b1) fail($sformatf("readout not done in %0d cycles", limit));
    repeat (3) @(posedge clk);
    foreach (due_cells[i]) fail($sformatf("no code for cell %0d", due_cells[i]));
    due_cells = {};

    // a start still high after the end must begin nothing
    repeat (hold ? AFTER_END : 0) begin
      @(negedge clk);
      checks++;
      if (busy !== 1'b0) fail("a start held high began another readout");
    end
    start = 0;
    check_bank(mask);
  endtask

  // start with an empty mask, which must begin nothing and clear every valid bit
  task automatic empty_start();
    $display("start with an empty mask");
    @(negedge clk);
    cell_mask = 8'd0;
    start = 1;
    @(negedge clk);
    start = 0;
    repeat (AFTER_END) begin
      checks++;
      if (busy !== 1'b0 || dut.control.sel !== 8'd0 || dut.control.bus_rst !== 1'b1 || dut.control.ramp_rst !== 1'b1)
        fail($sformatf("an empty mask leaves busy %b sel %b bus reset %b ramp reset %b", busy, dut.control.sel,
                       dut.control.bus_rst, dut.control.ramp_rst));
      @(negedge clk);
    end
    check_bank(8'd0);
  endtask

  // check every output for unknown bits
  // The outputs are gathered into one vector first, because Icarus reads $isunknown of a wide concatenation wrongly.
  task automatic check_known(input string moment);
    logic [35:0] outputs;
    outputs = {code, code_cell, code_valid, busy, over, under, bank_code, bank_over, bank_under, bank_valid,
               dut.control.sel, dut.control.bus_rst, dut.control.ramp_rst};
    checks++;
    if ($isunknown(outputs)) fail($sformatf("unknown output %s: %b", moment, outputs));
  endtask

  // stop a readout with reset and check that nothing stale remains
  task automatic reset_in_readout();
    rst_n = 0;
    #0.5;
    checks++;
    if (busy !== 1'b0 || dut.control.sel !== 8'd0 || dut.control.bus_rst !== 1'b1 || dut.control.ramp_rst !== 1'b1)
      fail($sformatf("reset leaves busy %b sel %b bus reset %b ramp reset %b", busy, dut.control.sel,
                     dut.control.bus_rst, dut.control.ramp_rst));
    check_bank(8'd0);
    due_cells = {};
    repeat (3) @(posedge clk) if (code_valid !== 1'b0) fail("code strobed during reset");
    release_reset();
    check_bank(8'd0);
  endtask

  // release reset between clock edges, and check the outputs at every edge until the control has left reset
  // A start that is high at the third edge after the release must be ignored, because the control leaves reset at
  // the second edge and takes start as high until it has seen it low.
  task automatic release_reset();
    @(negedge clk);
    #3.7;
    rst_n = 1;
    check_known("as reset is released");
    for (int edge_number = 1; edge_number <= 5; edge_number++) begin
      @(posedge clk);
      #0.1;
      check_known($sformatf("at edge %0d after reset is released", edge_number));
      @(negedge clk);
      cell_mask = '1;
      start = edge_number == 2;
    end
    checks++;
    if (busy !== 1'b0) fail("busy after reset, or a start at the third edge after its release began a readout");
  endtask

  // convert eight cells below the window, the longest readout, and print its time
  task automatic longest_readout();
    realtime began;
    int cycles;

    foreach (level[k]) level[k] = window_low - BEYOND - 0.01 * k;
    over_due = 0;
    under_due = '1;
    capture();
    fork
      begin
        @(posedge busy);
        began = $realtime;
        @(negedge busy);
        cycles = $rtoi(($realtime - began) / CLOCK_PERIOD + 0.5);
      end
      readout(8'hff, -1, 0, -1);
    join
    $display("readout of eight cells under: %0.3f us, %0d cycles", cycles * CLOCK_PERIOD * 1e-3, cycles);
    checks++;
    if (cycles != 8 * cell_cycles) fail($sformatf("eight cells under took %0d cycles, expected %0d", cycles, 8 * cell_cycles));
  endtask

  // find the rail level where the model's code leaves the window
  function automatic real code_edge(input real near, input real far, input int flag_code);
    if (dut.expected_code(far) != flag_code || dut.expected_code(near) == flag_code) begin
      fail($sformatf("model gives codes %0d at %0.3f V and %0d at %0.3f V", dut.expected_code(near), near,
                     dut.expected_code(far), far));
      return (near + far) / 2;
    end
    repeat (40) begin
      real middle = (near + far) / 2;
      if (dut.expected_code(middle) == flag_code) far = middle;
      else near = middle;
    end
    return far;
  endfunction

  task automatic random_levels();
    foreach (level[k]) level[k] = uniform(window_low + lsb, window_high - lsb);
    over_due = 0;
    under_due = 0;
  endtask

  initial begin
    logic [7:0] mask, other_mask;

    lead = dut.control.LEAD;
    cell_cycles = RAMP_TICK + 256 + lead + 1;
    tolerance = dut.code_tolerance;
    repeat (4) @(negedge clk);
    release_reset();
    check_bank(8'd0);

    // locate the window in the model
    window_high = code_edge(0.9, 1.45, 256);
    window_low = code_edge(0.9, 0.35, -1);
    lsb = (window_high - window_low) / 256;
    $display("model window %0.4f to %0.4f V, %0.3f mV a code, tolerance %0.1f codes, lead %0d", window_low,
             window_high, lsb * 1e3, tolerance, lead);
    if (tolerance < 0 || tolerance * lsb >= BEYOND)
      fail($sformatf("tolerance of %0.1f codes reaches the levels %0.0f mV beyond the window", tolerance, BEYOND * 1e3));

    // ends of the window and beyond
    level = '{1.40, window_high + BEYOND, window_high - lsb / 2, 1.30, 0.50, window_low + lsb / 2, window_low - BEYOND, 0.40};
    over_due = 8'b0000_0011;
    under_due = 8'b1100_0000;
    capture();
    readout(8'hff, -1, 0, -1);

    // just inside both ends, the shortest and the longest conversions that read a code
    level = '{window_high - lsb / 2, window_high - 3 * lsb / 2, window_high - 5 * lsb / 2, window_high - 4 * lsb,
              window_low + 4 * lsb, window_low + 5 * lsb / 2, window_low + 3 * lsb / 2, window_low + lsb / 2};
    over_due = 0;
    under_due = 0;
    capture();
    readout(8'hff, -1, 0, -1);
    empty_start();

    // a start held high across the end of a readout
    random_levels();
    capture();
    readout(8'b0110_1001, -1, 0, -1, 1);
    empty_start();

    longest_readout();

    // random levels and masks, with a start while busy in every other readout
    for (int run = 0; run < READOUTS; run++) begin
      random_levels();
      mask = $random(seed);
      if (mask == 0) mask = 8'h81;
      other_mask = ~mask;
      if (other_mask == 0) other_mask = 8'h18;
      capture();
      readout(mask, run % 2 ? $unsigned($random(seed)) % (shortest_readout(mask) - 10) : -1, other_mask, -1);
    end

    // reset in mid-readout, then a fresh capture and a whole readout
    for (int run = 0; run < RESETS; run++) begin
      random_levels();
      capture();
      readout(8'hff, -1, 0, $unsigned($random(seed)) % (shortest_readout(8'hff) - 10));
      random_levels();
      capture();
      readout(8'hff, -1, 0, -1);
    end

    $display("%0d comparator changes on a clock edge during a ramp, each taken either way", coincidences);
    $display("housnap_tb done: %0d failures in %0d checks", failures, checks);
    $finish;
  end

  // stop a hung run
  initial begin
    #2ms;
    fail("time-out");
    $display("housnap_tb done: %0d failures in %0d checks", failures, checks);
    $finish;
  end
endmodule
