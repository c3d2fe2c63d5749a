// housnap real-number model
`timescale 1ns/1ps

// Icarus connects a real port like a net: the parent's variable on an output port can take neither an
// initializer nor a procedural assignment.

module housnap_model_parameters;
  localparam int MAX_RAMP_POINTS = 1024;
  localparam int MAX_COMPARATOR_POINTS = 8;
  localparam real CENTRE = 0.9;

  real vddh, vddl;
  real sampler_pedestal, sampler_gain, sampler_quadratic, sampler_noise;
  real hold_droop, hold_droop_slope;
  real bus_gain, bus_offset, bus_drift;
  real ramp_reset_drop, ramp_line_offset, ramp_slope_per_amp, ramp_table_step;
  int  ramp_table_points;
  real ramp_departure [MAX_RAMP_POINTS];
  int  comparator_points;
  real comparator_level [MAX_COMPARATOR_POINTS];
  real comparator_offset [MAX_COMPARATOR_POINTS];
  real comparator_delay [MAX_COMPARATOR_POINTS];
  int  revision = 0;

  // typical design values
  task automatic set_defaults;
    vddh = 3.3;
    vddl = 1.2;
    sampler_pedestal = -0.0166;
    sampler_gain = 0.9755;
    sampler_quadratic = 0.0;
    sampler_noise = 64e-6;
    hold_droop = 0.0;
    hold_droop_slope = 0.0;
    bus_gain = 0.953;
    bus_offset = 0.0;
    bus_drift = 0.0;
    ramp_reset_drop = 1.6e-3;
    ramp_line_offset = -1.6e-3;
    ramp_slope_per_amp = 5.84e10;
    ramp_table_step = 3e-3;
    ramp_table_points = 2;
    ramp_departure[0] = 0.0;
    ramp_departure[1] = 0.0;
    comparator_points = 2;
    comparator_level[0] = 0.5;
    comparator_level[1] = 1.3;
    comparator_offset[0] = 0.0;
    comparator_offset[1] = 0.0;
    comparator_delay[0] = 10e-9;
    comparator_delay[1] = 10e-9;
  endtask

  // Blanks are compared by byte value, since a "\r" literal matched the letter r in Icarus.
  function automatic bit blank(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic string trimmed(input string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && blank(text[first])) first++;
    while (last >= first && blank(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic real number_of(input string text, input string where);
    real value;
    string rest;
    if ($sscanf(text, "%f%s", value, rest) != 1) $fatal(1, "%s: unparsable value '%s'", where, text);
    return value;
  endfunction

  function automatic int count_of(input string text, input string where, input int most);
    real value = number_of(text, where);
    if (value != $rtoi(value) || value < 2 || value > most) $fatal(1, "%s: count %s is not a whole number from 2 to %0d", where, text, most);
    return $rtoi(value);
  endfunction

  // read name = value lines
  task automatic load(input string path);
    int file, index, split, line_number;
    string line, name, text, where, rest;
    real value;
    bit ramp_given [MAX_RAMP_POINTS];
    bit comparator_given [3][MAX_COMPARATOR_POINTS];
    bit table_counts [2];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "parameter file %s is missing", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      $sformat(where, "%s:%0d", path, line_number);
      split = -1;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#") begin
          line = line.substr(0, position - 1);
          break;
        end
      line = trimmed(line);
      if (line.len() == 0) continue;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "=" && split < 0) split = position;
      if (split < 1) $fatal(1, "%s: no 'name = value' in '%s'", where, line);
      name = trimmed(line.substr(0, split - 1));
      text = trimmed(line.substr(split + 1, line.len() - 1));
      value = number_of(text, where);
      // Icarus mis-compares strings in a case statement, so names are matched by if.
      if (name == "vddh") vddh = value;
      else if (name == "vddl") vddl = value;
      else if (name == "sampler_pedestal") sampler_pedestal = value;
      else if (name == "sampler_gain") sampler_gain = value;
      else if (name == "sampler_quadratic") sampler_quadratic = value;
      else if (name == "sampler_noise") sampler_noise = value;
      else if (name == "hold_droop") hold_droop = value;
      else if (name == "hold_droop_slope") hold_droop_slope = value;
      else if (name == "bus_gain") bus_gain = value;
      else if (name == "bus_offset") bus_offset = value;
      else if (name == "bus_drift") bus_drift = value;
      else if (name == "ramp_reset_drop") ramp_reset_drop = value;
      else if (name == "ramp_line_offset") ramp_line_offset = value;
      else if (name == "ramp_slope_per_amp") ramp_slope_per_amp = value;
      else if (name == "ramp_table_step") ramp_table_step = value;
      else if (name == "ramp_table_points") begin
        ramp_table_points = count_of(text, where, MAX_RAMP_POINTS);
        table_counts[0] = 1;
      end else if (name == "comparator_points") begin
        comparator_points = count_of(text, where, MAX_COMPARATOR_POINTS);
        table_counts[1] = 1;
      end else if ($sscanf(name, "ramp_departure_%d%s", index, rest) == 1 && index >= 0 && index < MAX_RAMP_POINTS) begin
        if (ramp_given[index]) $fatal(1, "%s: %s given twice", where, name);
        ramp_departure[index] = value;
        ramp_given[index] = 1;
      end else if ($sscanf(name, "comparator_level_%d%s", index, rest) == 1 && index >= 0 && index < MAX_COMPARATOR_POINTS) begin
        comparator_level[index] = value;
        comparator_given[0][index] = 1;
      end else if ($sscanf(name, "comparator_offset_%d%s", index, rest) == 1 && index >= 0 && index < MAX_COMPARATOR_POINTS) begin
        comparator_offset[index] = value;
        comparator_given[1][index] = 1;
      end else if ($sscanf(name, "comparator_delay_%d%s", index, rest) == 1 && index >= 0 && index < MAX_COMPARATOR_POINTS) begin
        comparator_delay[index] = value;
        comparator_given[2][index] = 1;
      end else $fatal(1, "%s: unknown parameter '%s'", where, name);
    end
    $fclose(file);

    // check that each table is whole
    for (int entry = 0; entry < MAX_RAMP_POINTS; entry++)
      if (ramp_given[entry] != (table_counts[0] && entry < ramp_table_points))
        $fatal(1, "%s: ramp_departure_%0d does not match ramp_table_points", path, entry);
    for (int kind = 0; kind < 3; kind++)
      for (int entry = 0; entry < MAX_COMPARATOR_POINTS; entry++)
        if (comparator_given[kind][entry] != (table_counts[1] && entry < comparator_points))
          $fatal(1, "%s: comparator entry %0d of kind %0d does not match comparator_points", path, entry, kind);
  endtask

  task automatic check;
    if (sampler_gain <= 0 || bus_gain <= 0 || bus_gain >= 1) $fatal(1, "sampler or bus gain out of range");
    if (ramp_slope_per_amp <= 0 || ramp_table_step <= 0) $fatal(1, "the ramp must fall");
    if (sampler_noise < 0) $fatal(1, "negative noise");
    for (int entry = 1; entry < comparator_points; entry++)
      if (comparator_level[entry] <= comparator_level[entry - 1]) $fatal(1, "comparator levels must rise");
    for (int entry = 0; entry < comparator_points; entry++)
      if (comparator_delay[entry] <= 0) $fatal(1, "comparator delays must be positive");
  endtask

  initial begin
    string path;
    set_defaults();
    if ($value$plusargs("housnap_params=%s", path)) begin
      load(path);
      $display("housnap model: parameters from %s", path);
    end
    check();
    revision = revision + 1;
  end
endmodule


module housnap_hold_cell #(
  parameter int SEED = 1
) (
  input  real  rail,
  input  logic track,
  input  logic select,
  input  real  bus,
  input  real  bus_slope,
  output real  held
);
  real hold_time = 0.0;
  real bus_time = 0.0;
  int  seed = SEED;

  function automatic real transfer(input real volts);
    real offset = volts - params.CENTRE;
    return params.CENTRE + params.sampler_pedestal + params.sampler_gain * offset + params.sampler_quadratic * offset * offset;
  endfunction

  // volts per nanosecond
  function automatic real droop(input real volts);
    return 1e-9 * (params.hold_droop + params.hold_droop_slope * (volts - params.CENTRE));
  endfunction

  // track the rail
  always @(rail or posedge track) if (track === 1'b1) held = transfer(rail);

  // hold with kT/C noise
  always @(negedge track) begin
    held = transfer(rail) + params.sampler_noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
    hold_time = $realtime;
  end

  // droop until the cell reaches the bus
  always @(posedge select) begin
    held = held + droop(held) * ($realtime - hold_time);
    hold_time = $realtime;
  end

  always @(bus or bus_slope) bus_time = $realtime;

  // keep the shared level, since reading is destructive
  always @(negedge select) begin
    held = bus + bus_slope * ($realtime - bus_time);
    hold_time = $realtime;
  end
endmodule


module housnap_bus (
  input  real        held0, held1, held2, held3, held4, held5, held6, held7,
  input  logic [7:0] sel,
  input  logic       bus_rst,
  input  real        vrst,
  output real        bus,
  output real        bus_slope
);
  // Each switch acts a settling time after its edge, so a cell leaving the bus keeps its level before a reset
  // that closes on the same clock edge.
  localparam real SETTLE = 1.0;

  logic [7:0] selected = 8'd0;
  real bus_time = 0.0;
  int  joining = 0, ticket = 0, wake = 0;

  function automatic real shared(input real previous, input real held);
    return previous + params.bus_gain * (held - previous) + params.bus_offset;
  endfunction

  function automatic real held_of(input int index);
    case (index)
      0: return held0;
      1: return held1;
      2: return held2;
      3: return held3;
      4: return held4;
      5: return held5;
      6: return held6;
      default: return held7;
    endcase
  endfunction

  function automatic real now_level;
    return bus + bus_slope * ($realtime - bus_time);
  endfunction

  task automatic settle(input real level, input real slope);
    bus = level;
    bus_slope = slope;
    bus_time = $realtime;
  endtask

  initial settle(0.0, 0.0);

  always @(posedge bus_rst) #(SETTLE) if (bus_rst) settle(vrst, 0.0);
  always @(vrst) if (bus_rst) settle(vrst, 0.0);

  // share a cell, or stop drifting once it leaves
  always @(sel) begin
    for (int index = 0; index < 8; index++)
      if (sel[index] === 1'b1 && selected[index] !== 1'b1) begin
        joining = index;
        ticket++;
        wake <= #(SETTLE) ticket;
      end else if (sel[index] !== 1'b1 && selected[index] === 1'b1)
        settle(now_level(), 0.0);
    selected = sel;
  end

  always @(wake) if (wake == ticket && sel[joining] === 1'b1) settle(shared(now_level(), held_of(joining)), 1e-9 * params.bus_drift);
endmodule


module housnap_ramp (
  input  logic ramp_rst,
  input  real  iref,
  input  real  vrst,
  output real  ramp,
  output real  ramp_slope
);
  real release_time, top, fall;
  int  segment, ticket = 0, wake = 0;

  function automatic real reset_level(input real reset_volts);
    return reset_volts - params.ramp_reset_drop;
  endfunction

  // volts per nanosecond along the line
  function automatic real fall_rate(input real current);
    return 1e-9 * current * params.ramp_slope_per_amp;
  endfunction

  // the ramp at a point of its table, past the table along the line
  function automatic real node_volts(input real line_top, input int index);
    int last = params.ramp_table_points - 1;
    return line_top - index * params.ramp_table_step + params.ramp_departure[index > last ? last : index];
  endfunction

  // time from release to reach a level, negative if the ramp starts below it
  function automatic real fall_time(input real level, input real current, input real reset_volts);
    real line_top = reset_volts + params.ramp_line_offset;
    real rate = fall_rate(current);
    real span = params.ramp_table_step / rate;
    real above, below;
    if (reset_level(reset_volts) <= level) return -1.0;
    for (int index = 0; index < params.ramp_table_points - 1; index++) begin
      above = node_volts(line_top, index);
      below = node_volts(line_top, index + 1);
      if (below <= level) return span * (index + (above - level) / (above - below));
    end
    above = node_volts(line_top, params.ramp_table_points - 1);
    return span * (params.ramp_table_points - 1) + (above - level) / rate;
  endfunction

  task automatic hold_reset;
    ticket++;
    ramp = reset_level(vrst);
    ramp_slope = 0.0;
  endtask

  // walk the table one segment at a time
  task automatic enter(input int index);
    real span = params.ramp_table_step / fall;
    real here = node_volts(top, index);
    segment = index;
    if (index < params.ramp_table_points - 1) begin
      ramp_slope = (node_volts(top, index + 1) - here) / span;
      ticket++;
      wake <= #(release_time + (index + 1) * span - $realtime) ticket;
    end else
      ramp_slope = -fall;
    ramp = here + ramp_slope * ($realtime - release_time - index * span);
  endtask

  always @(posedge ramp_rst or vrst or params.revision) if (ramp_rst !== 1'b0) hold_reset();

  always @(negedge ramp_rst) begin
    release_time = $realtime;
    top = vrst + params.ramp_line_offset;
    fall = fall_rate(iref);
    enter(0);
  end

  always @(wake) if (wake == ticket && ramp_rst === 1'b0) enter(segment + 1);
endmodule


module housnap_comparator (
  input  real  bus,
  input  real  bus_slope,
  input  real  ramp,
  input  real  ramp_slope,
  output logic comp_out
);
  // Closer than a microvolt is a crossing, so that a wake-up rounded to the picosecond still decides.
  localparam real TOLERANCE = 1e-6;

  real bus_time = 0.0, ramp_time = 0.0;
  int  ticket = 0, wake = 0;
  logic heading = 1'b0;

  function automatic real entry(input int index, input int kind);
    return kind == 0 ? params.comparator_offset[index] : params.comparator_delay[index];
  endfunction

  // interpolate a table over the bus level, flat beyond its ends
  function automatic real interpolated(input real level, input int kind);
    int last = params.comparator_points - 1;
    int index = 0;
    if (level <= params.comparator_level[0]) return entry(0, kind);
    if (level >= params.comparator_level[last]) return entry(last, kind);
    while (level > params.comparator_level[index + 1]) index++;
    return entry(index, kind) + (entry(index + 1, kind) - entry(index, kind)) * (level - params.comparator_level[index])
                                / (params.comparator_level[index + 1] - params.comparator_level[index]);
  endfunction

  function automatic real offset_at(input real level);
    return interpolated(level, 0);
  endfunction

  // nanoseconds
  function automatic real delay_at(input real level);
    return 1e9 * interpolated(level, 1);
  endfunction

  // decide now, and wake at the next crossing
  task automatic decide;
    real level = bus + bus_slope * ($realtime - bus_time);
    real drive = level + offset_at(level) - (ramp + ramp_slope * ($realtime - ramp_time));
    real rate = bus_slope - ramp_slope;
    logic target;
    if (drive > TOLERANCE) target = 1'b1;
    else if (drive < -TOLERANCE) target = 1'b0;
    else target = rate > 0 ? 1'b1 : rate < 0 ? 1'b0 : heading;
    ticket++;
    if (target != heading) begin
      heading = target;
      comp_out <= #(delay_at(level)) target;
    end
    if ((heading && rate < 0) || (!heading && rate > 0)) wake <= #(-drive / rate) ticket;
  endtask

  initial comp_out = 1'b0;

  always @(bus or bus_slope) begin
    bus_time = $realtime;
    decide();
  end

  always @(ramp or ramp_slope) begin
    ramp_time = $realtime;
    decide();
  end

  always @(wake) if (wake == ticket) decide();
endmodule


module housnap_analog_model (
  input  real  rail, iref, vrst,
  output logic comp_out,
  input  logic phase0, phase1, phase2, phase3, phase4, phase5, phase6, phase7,
  input  logic phase_b0, phase_b1, phase_b2, phase_b3, phase_b4, phase_b5, phase_b6, phase_b7,
  input  logic sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7,
  input  logic sel_b0, sel_b1, sel_b2, sel_b3, sel_b4, sel_b5, sel_b6, sel_b7,
  input  logic bus_rst, bus_rst_b, ramp_rst, ramp_rst_b,
  input  real  vddh, vddl, vss
);
  real held0, held1, held2, held3, held4, held5, held6, held7;
  real bus, bus_slope, ramp, ramp_slope;

  housnap_model_parameters params();

  // hold bank
  housnap_hold_cell #(.SEED(11)) cell0 (.rail, .track(phase0), .select(sel0), .bus, .bus_slope, .held(held0));
  housnap_hold_cell #(.SEED(12)) cell1 (.rail, .track(phase1), .select(sel1), .bus, .bus_slope, .held(held1));
  housnap_hold_cell #(.SEED(13)) cell2 (.rail, .track(phase2), .select(sel2), .bus, .bus_slope, .held(held2));
  housnap_hold_cell #(.SEED(14)) cell3 (.rail, .track(phase3), .select(sel3), .bus, .bus_slope, .held(held3));
  housnap_hold_cell #(.SEED(15)) cell4 (.rail, .track(phase4), .select(sel4), .bus, .bus_slope, .held(held4));
  housnap_hold_cell #(.SEED(16)) cell5 (.rail, .track(phase5), .select(sel5), .bus, .bus_slope, .held(held5));
  housnap_hold_cell #(.SEED(17)) cell6 (.rail, .track(phase6), .select(sel6), .bus, .bus_slope, .held(held6));
  housnap_hold_cell #(.SEED(18)) cell7 (.rail, .track(phase7), .select(sel7), .bus, .bus_slope, .held(held7));

  // readout mux and bus
  housnap_bus mux (
    .held0, .held1, .held2, .held3, .held4, .held5, .held6, .held7,
    .sel({sel7, sel6, sel5, sel4, sel3, sel2, sel1, sel0}), .bus_rst, .vrst, .bus, .bus_slope
  );

  // ramp and comparator
  housnap_ramp ramp_generator (.ramp_rst, .iref, .vrst, .ramp, .ramp_slope);
  housnap_comparator comparator (.bus, .bus_slope, .ramp, .ramp_slope, .comp_out);
endmodule


module housnap_model (
  input  real        rail, iref, vrst,
  input  logic [7:0] phase,
  input  logic       clk, rst_n, start,
  input  logic [7:0] cell_mask,
  input  logic [2:0] bank_cell,
  output logic [7:0] code,
  output logic [2:0] code_cell,
  output logic       code_valid, busy, over, under,
  output logic [7:0] bank_code,
  output logic       bank_over, bank_under, bank_valid
);
  localparam int LEAD = 19;
  localparam real CLOCK_PERIOD = 10.0;
  localparam real LSB = 3.125e-3;

  // Noise and droop must stay within one code, which any input near a code edge can already cost.
  parameter real code_tolerance = 1.0;

  logic [7:0] sel;
  logic bus_rst, ramp_rst, comp;
  real supply_high, supply_low;

  housnap_control #(.LEAD(LEAD)) control (
    .clk, .rst_n, .start, .cell_mask, .comp, .sel, .bus_rst, .ramp_rst, .code, .code_cell, .code_valid, .busy,
    .over, .under, .bank_cell, .bank_code, .bank_over, .bank_under, .bank_valid
  );

  housnap_analog_model analog (
    .rail, .iref, .vrst, .comp_out(comp),
    .phase0(phase[0]), .phase1(phase[1]), .phase2(phase[2]), .phase3(phase[3]),
    .phase4(phase[4]), .phase5(phase[5]), .phase6(phase[6]), .phase7(phase[7]),
    .phase_b0(~phase[0]), .phase_b1(~phase[1]), .phase_b2(~phase[2]), .phase_b3(~phase[3]),
    .phase_b4(~phase[4]), .phase_b5(~phase[5]), .phase_b6(~phase[6]), .phase_b7(~phase[7]),
    .sel0(sel[0]), .sel1(sel[1]), .sel2(sel[2]), .sel3(sel[3]), .sel4(sel[4]), .sel5(sel[5]), .sel6(sel[6]), .sel7(sel[7]),
    .sel_b0(~sel[0]), .sel_b1(~sel[1]), .sel_b2(~sel[2]), .sel_b3(~sel[3]),
    .sel_b4(~sel[4]), .sel_b5(~sel[5]), .sel_b6(~sel[6]), .sel_b7(~sel[7]),
    .bus_rst, .bus_rst_b(~bus_rst), .ramp_rst, .ramp_rst_b(~ramp_rst),
    .vddh(supply_high), .vddl(supply_low), .vss(0.0)
  );

  always @(analog.params.revision) begin
    supply_high = analog.params.vddh;
    supply_low = analog.params.vddl;
  end

  // refuse parameters whose noise and droop could cost more than the tolerance
  // Four sigma of noise and a full readout of droop (23 us) are counted at the rail.
  always @(analog.params.revision) begin : tolerance
    real noise, droop;
    noise = 4.0 * analog.params.sampler_noise / analog.params.sampler_gain;
    droop = 23e-6 * (analog.params.hold_droop < 0 ? -analog.params.hold_droop : analog.params.hold_droop);
    if (noise + droop >= code_tolerance * LSB)
      $fatal(1, "noise %.3f mV and droop %.3f mV exceed the code tolerance", noise * 1e3, droop * 1e3);
  end

  // noiseless code of a rail level sampled and read at once, -1 for under and 256 for over
  function automatic int expected_code(input real rail_volts);
    real held = analog.cell0.transfer(rail_volts);
    real level = analog.mux.shared(vrst, held);
    real fall = analog.ramp_generator.fall_time(level + analog.comparator.offset_at(level), iref, vrst);
    real elapsed = fall + analog.comparator.delay_at(level);
    int count;
    if (fall < 0) return 256;
    count = $rtoi($ceil(elapsed / CLOCK_PERIOD)) + 1;
    if (count < LEAD) return 256;
    if (count > LEAD + 255) return -1;
    return 255 - (count - LEAD);
  endfunction
endmodule
