// housnap conversion control

module housnap_control #(
  parameter int LEAD = 19
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] cell_mask,
  input  logic       comp,
  output logic [7:0] sel,
  output logic       bus_rst,
  output logic       ramp_rst,
  output logic [7:0] code,
  output logic [2:0] code_cell,
  output logic       code_valid,
  output logic       busy,
  output logic       over,
  output logic       under,
  input  logic [2:0] bank_cell,
  output logic [7:0] bank_code,
  output logic       bank_over,
  output logic       bank_under,
  output logic       bank_valid
);

  localparam int SELECT_TICK = 3;
  localparam int RAMP_TICK = 6;
  localparam int LAST_TICK = RAMP_TICK + 256 + LEAD;

  logic [1:0] reset_sync;
  logic       sync_rst_n;
  logic       start_before;
  logic       start_edge;
  logic [1:0] comp_sync;
  logic [7:0] pending;
  logic [2:0] active;
  logic [8:0] tick;
  logic [8:0] latched;
  logic       seen;
  logic       closing;
  logic [8:0] count;
  logic       busy_next;
  logic [7:0] pending_next;
  logic [8:0] tick_next;
  logic [2:0] active_next;
  logic [7:0] result_code;
  logic       result_over;
  logic       result_under;
  logic       starting;
  logic       accepting;
  logic       ending;
  logic       crossing;
  logic       sequence_clock;
  logic       count_clock;
  logic       result_clock;
  logic [7:0] bank_clocks;
  logic [7:0] bank_codes [8];
  logic [7:0] bank_overs;
  logic [7:0] bank_unders;
  logic [7:0] bank_valids;

  // synchronise the reset release
  // rst_n clears every register at once, but its release reaches them two clock edges later, so that none leaves
  // reset near a clock edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign sync_rst_n = reset_sync[1];

  // synchronise the comparator
  always_ff @(posedge clk or negedge sync_rst_n) begin
    if (!sync_rst_n) comp_sync <= 2'b00;
    else comp_sync <= {comp_sync[0], comp};
  end

  // act on the rising edge of start, and never while busy
  assign start_edge = start && !start_before;
  assign starting = !busy && start_edge;
  assign accepting = starting && cell_mask != 8'd0;

  assign count = tick - 9'(RAMP_TICK);

  // turn the latched count into a code
  // The lead comes off first, so a crossing before it reads over and no crossing reads under.
  assign result_under = !seen;
  assign result_over = seen && latched < 9'(LEAD);
  assign result_code = result_under ? 8'd0 : result_over ? 8'd255 : 8'd255 - 8'(latched - 9'(LEAD));

  // pick the lowest cell still to convert
  function automatic logic [2:0] next_cell_of(input logic [7:0] cells);
    next_cell_of = 3'd0;
    for (int index = 7; index >= 0; index--)
      if (cells[index]) next_cell_of = 3'(index);
  endfunction

  // sequence the conversions
  always_comb begin
    busy_next = busy;
    pending_next = pending;
    tick_next = tick;
    active_next = active;
    if (!busy) begin
      if (accepting) begin
        busy_next = 1'b1;
        pending_next = cell_mask;
        tick_next = 9'd0;
        active_next = next_cell_of(cell_mask);
      end
    end else if (ending) begin
      pending_next[active] = 1'b0;
      tick_next = 9'd0;
      busy_next = pending_next != 8'd0;
      active_next = next_cell_of(pending_next);
    end else begin
      tick_next = tick + 9'd1;
    end
  end

  // end a conversion two cycles after its crossing is latched, or at the last count
  assign ending = busy && (closing || tick == 9'(LAST_TICK));
  assign crossing = busy && tick >= 9'(RAMP_TICK) && !seen && comp_sync[1];

  // gate the clock of every register that loads only now and then
  // Most registers change once a conversion or once a readout, and their clock pins drew most of the logic's power.
  housnap_clock_gate sequence_gate (.clk, .enable(accepting || ending), .gated(sequence_clock));
  housnap_clock_gate count_gate (.clk, .enable(crossing), .gated(count_clock));
  housnap_clock_gate result_gate (.clk, .enable(ending), .gated(result_clock));

  always_ff @(posedge clk or negedge sync_rst_n) begin
    if (!sync_rst_n) begin
      // A start that is high as reset is released must fall and rise again before it reads a cell.
      start_before <= 1'b1;
      busy <= 1'b0;
      tick <= 9'd0;
      seen <= 1'b0;
      closing <= 1'b0;
      code_valid <= 1'b0;
      sel <= 8'd0;
      bus_rst <= 1'b1;
      ramp_rst <= 1'b1;
    end else begin
      start_before <= start;
      busy <= busy_next;
      tick <= tick_next;
      code_valid <= ending;

      // note the first crossing after release
      if (crossing) seen <= 1'b1;
      if (ending) seen <= 1'b0;
      closing <= seen && !ending;

      // drive the analog switches from registers, so that they never glitch
      sel <= 8'd0;
      if (busy_next && tick_next >= 9'(SELECT_TICK)) sel[active_next] <= 1'b1;
      bus_rst <= !(busy_next && tick_next >= 9'd2);
      ramp_rst <= !(busy_next && tick_next >= 9'(RAMP_TICK));
    end
  end

  always_ff @(posedge sequence_clock or negedge sync_rst_n) begin
    if (!sync_rst_n) begin
      pending <= 8'd0;
      active <= 3'd0;
    end else begin
      pending <= pending_next;
      active <= active_next;
    end
  end

  // latch the count at the crossing
  always_ff @(posedge count_clock or negedge sync_rst_n) begin
    if (!sync_rst_n) latched <= 9'd0;
    else latched <= count;
  end

  // report the code
  always_ff @(posedge result_clock or negedge sync_rst_n) begin
    if (!sync_rst_n) begin
      code <= 8'd0;
      code_cell <= 3'd0;
      over <= 1'b0;
      under <= 1'b0;
    end else begin
      code_cell <= active;
      under <= result_under;
      over <= result_over;
      code <= result_code;
    end
  end

  // keep each code for reading by cell
  // Every start edge clears the valid bits, an empty mask too, so that no code of an earlier capture reads as valid.
  for (genvar index = 0; index < 8; index++) begin : bank
    housnap_clock_gate gate (.clk, .enable(starting || (ending && active == 3'(index))), .gated(bank_clocks[index]));

    always_ff @(posedge bank_clocks[index] or negedge sync_rst_n) begin
      if (!sync_rst_n) begin
        bank_codes[index] <= 8'd0;
        bank_overs[index] <= 1'b0;
        bank_unders[index] <= 1'b0;
        bank_valids[index] <= 1'b0;
      end else if (starting) begin
        bank_valids[index] <= 1'b0;
      end else begin
        bank_codes[index] <= result_code;
        bank_overs[index] <= result_over;
        bank_unders[index] <= result_under;
        bank_valids[index] <= 1'b1;
      end
    end
  end

  assign bank_code = bank_codes[bank_cell];
  assign bank_over = bank_overs[bank_cell];
  assign bank_under = bank_unders[bank_cell];
  assign bank_valid = bank_valids[bank_cell];

endmodule
