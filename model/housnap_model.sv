// housnap real-number model
`timescale 1ns/1ps

// Icarus connects a real port like a net: the parent's variable on an output port can take neither an
// initializer nor a procedural assignment.

module housnap_model_parameters;
  localparam int CELLS = 8;
  localparam int MAX_RAMP_POINTS = 1024;
  localparam int MAX_SAMPLER_POINTS = 64;
  localparam int MAX_COMPARATOR_POINTS = 8;
  localparam real CENTRE = 0.9;

  real vddh, vddl;
  real sampler_offset [CELLS];
  real sampler_gain [CELLS];
  real sampler_aperture [CELLS];
  real sampler_feedthrough [CELLS];
  real sampler_table_start, sampler_table_step;
  int  sampler_table_points;
  real sampler_departure [MAX_SAMPLER_POINTS];
  real sampler_noise;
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

  // the lines of the parameter file
  string path;
  string entry_name [$];
  string entry_place [$];
  real   entry_value [$];
  bit    entry_used [$];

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

  // read name = value lines
  task automatic read_file;
    int file, split, line_number;
    string line, name, text, where;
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
      foreach (entry_name[index])
        if (entry_name[index] == name) $fatal(1, "%s: %s given twice", where, name);
      entry_name.push_back(name);
      entry_place.push_back(where);
      entry_value.push_back(number_of(text, where));
      entry_used.push_back(1'b0);
    end
    $fclose(file);
  endtask

  // Every parameter must be in the file: the model has no values of its own.
  function automatic real value_of(input string name);
    foreach (entry_name[index])
      if (entry_name[index] == name) begin
        entry_used[index] = 1'b1;
        return entry_value[index];
      end
    $fatal(1, "%s: no value for %s", path, name);
    return 0.0;
  endfunction

  function automatic real entry_of(input string name, input int index);
    return value_of($sformatf("%s_%0d", name, index));
  endfunction

  function automatic int count_of(input string name, input int least, input int most);
    real value = value_of(name);
    if (value != $rtoi(value) || value < least || value > most)
      $fatal(1, "%s: %s = %g is not a whole number from %0d to %0d", path, name, value, least, most);
    return $rtoi(value);
  endfunction

  task automatic load;
    read_file();
    vddh = value_of("vddh");
    vddl = value_of("vddl");

    // sampler, one line for each cell and a departure table for all
    void'(count_of("sampler_cells", CELLS, CELLS));
    for (int k = 0; k < CELLS; k++) begin
      sampler_offset[k] = entry_of("sampler_offset", k);
      sampler_gain[k] = entry_of("sampler_gain", k);
      sampler_aperture[k] = entry_of("sampler_aperture", k);
      sampler_feedthrough[k] = entry_of("sampler_feedthrough", k);
    end
    sampler_table_start = value_of("sampler_table_start");
    sampler_table_step = value_of("sampler_table_step");
    sampler_table_points = count_of("sampler_table_points", 2, MAX_SAMPLER_POINTS);
    for (int index = 0; index < sampler_table_points; index++) sampler_departure[index] = entry_of("sampler_departure", index);
    sampler_noise = value_of("sampler_noise");

    // hold, bus and ramp
    hold_droop = value_of("hold_droop");
    hold_droop_slope = value_of("hold_droop_slope");
    bus_gain = value_of("bus_gain");
    bus_offset = value_of("bus_offset");
    bus_drift = value_of("bus_drift");
    ramp_reset_drop = value_of("ramp_reset_drop");
    ramp_line_offset = value_of("ramp_line_offset");
    ramp_slope_per_amp = value_of("ramp_slope_per_amp");
    ramp_table_step = value_of("ramp_table_step");
    ramp_table_points = count_of("ramp_table_points", 2, MAX_RAMP_POINTS);
    for (int index = 0; index < ramp_table_points; index++) ramp_departure[index] = entry_of("ramp_departure", index);

    // comparator
    comparator_points = count_of("comparator_points", 2, MAX_COMPARATOR_POINTS);
    for (int index = 0; index < comparator_points; index++) begin
      comparator_level[index] = entry_of("comparator_level", index);
      comparator_offset[index] = entry_of("comparator_offset", index);
      comparator_delay[index] = entry_of("comparator_delay", index);
    end

    // refuse names that the model does not read, a table entry beyond its count among them
    foreach (entry_name[index])
      if (!entry_used[index]) $fatal(1, "%s: unknown parameter '%s'", entry_place[index], entry_name[index]);
  endtask

  task automatic check;
    for (int k = 0; k < CELLS; k++) begin
      if (sampler_gain[k] <= 0) $fatal(1, "sampler gain of cell %0d out of range", k);
      if (sampler_aperture[k] < 0) $fatal(1, "aperture delay of cell %0d is negative", k);
    end
    if (bus_gain <= 0 || bus_gain >= 1) $fatal(1, "bus gain out of range");
    if (sampler_table_step <= 0) $fatal(1, "the sampler table must rise");
    if (ramp_slope_per_amp <= 0 || ramp_table_step <= 0) $fatal(1, "the ramp must fall");
    if (sampler_noise < 0) $fatal(1, "negative noise");
    for (int entry = 1; entry < comparator_points; entry++)
      if (comparator_level[entry] <= comparator_level[entry - 1]) $fatal(1, "comparator levels must rise");
    for (int entry = 0; entry < comparator_points; entry++)
      if (comparator_delay[entry] <= 0) $fatal(1, "comparator delays must be positive");
  endtask

  // held value of a cell against the rail, the departure interpolated and flat beyond the table
  function automatic real sampled(input int k, input real volts);
    real place = (volts - sampler_table_start) / sampler_table_step;
    int last = sampler_table_points - 1;
    int index;
    real departure;
    if (place <= 0) departure = sampler_departure[0];
    else if (place >= last) departure = sampler_departure[last];
    else begin
      index = $rtoi($floor(place));
      departure = sampler_departure[index] + (place - index) * (sampler_departure[index + 1] - sampler_departure[index]);
    end
    return CENTRE + sampler_offset[k] + sampler_gain[k] * (volts - CENTRE) + departure;
  endfunction

  function automatic real smallest_gain;
    real gain = sampler_gain[0];
    for (int k = 1; k < CELLS; k++) if (sampler_gain[k] < gain) gain = sampler_gain[k];
    return gain;
  endfunction

  initial begin
    if (!$value$plusargs("housnap_params=%s", path)) $fatal(1, "give the parameter file as +housnap_params=PATH");
    load();
    $display("housnap model: parameters from %s", path);
    check();
    revision = revision + 1;
  end
endmodule


module housnap_hold_cell #(
  parameter int INDEX = 0,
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
  real rail_seen = 0.0;
  int  seed = SEED;
  int  ticket = 0, wake = 0;
  bit  closing = 1'b0, holding = 1'b0;

  function automatic real transfer(input real volts);
    return params.sampled(INDEX, volts);
  endfunction

  // volts per nanosecond
  function automatic real droop(input real volts);
    return 1e-9 * (params.hold_droop + params.hold_droop_slope * (volts - params.CENTRE));
  endfunction

  // track the rail
  always @(posedge track) begin
    ticket++;
    closing = 1'b0;
    holding = 1'b0;
    held = transfer(rail);
  end

  // A held cell keeps a share of every later move of the rail, through its open switch and its tracking neighbours.
  always @(rail or params.revision) begin
    if (track === 1'b1 || closing) held = transfer(rail);
    else if (holding) held = held + params.sampler_feedthrough[INDEX] * (rail - rail_seen);
    rail_seen = rail;
  end

  // hold the rail as it is one aperture delay after the phase falls, with kT/C noise
  always @(negedge track) begin
    ticket++;
    closing = 1'b1;
    wake <= #(1e9 * params.sampler_aperture[INDEX]) ticket;
  end

  always @(wake) if (wake == ticket && closing) begin
    closing = 1'b0;
    holding = 1'b1;
    held = transfer(rail) + params.sampler_noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
    hold_time = $realtime;
  end

  // droop until the cell reaches the bus
  always @(posedge select) begin
    holding = 1'b0;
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
  housnap_hold_cell #(.INDEX(0), .SEED(11)) cell0 (.rail, .track(phase0), .select(sel0), .bus, .bus_slope, .held(held0));
  housnap_hold_cell #(.INDEX(1), .SEED(12)) cell1 (.rail, .track(phase1), .select(sel1), .bus, .bus_slope, .held(held1));
  housnap_hold_cell #(.INDEX(2), .SEED(13)) cell2 (.rail, .track(phase2), .select(sel2), .bus, .bus_slope, .held(held2));
  housnap_hold_cell #(.INDEX(3), .SEED(14)) cell3 (.rail, .track(phase3), .select(sel3), .bus, .bus_slope, .held(held3));
  housnap_hold_cell #(.INDEX(4), .SEED(15)) cell4 (.rail, .track(phase4), .select(sel4), .bus, .bus_slope, .held(held4));
  housnap_hold_cell #(.INDEX(5), .SEED(16)) cell5 (.rail, .track(phase5), .select(sel5), .bus, .bus_slope, .held(held5));
  housnap_hold_cell #(.INDEX(6), .SEED(17)) cell6 (.rail, .track(phase6), .select(sel6), .bus, .bus_slope, .held(held6));
  housnap_hold_cell #(.INDEX(7), .SEED(18)) cell7 (.rail, .track(phase7), .select(sel7), .bus, .bus_slope, .held(held7));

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
  // Four sigma of noise and the longest readout of droop (22.6 us) are counted at the rail.
  always @(analog.params.revision) begin : tolerance
    real noise, droop;
    noise = 4.0 * analog.params.sampler_noise / analog.params.smallest_gain();
    droop = 22.6e-6 * (analog.params.hold_droop < 0 ? -analog.params.hold_droop : analog.params.hold_droop);
    if (noise + droop >= code_tolerance * LSB)
      $fatal(1, "noise %.3f mV and droop %.3f mV exceed the code tolerance", noise * 1e3, droop * 1e3);
  end

  // noiseless code of a rail level sampled by a cell and read at once, -1 for under and 256 for over
  function automatic int expected_code_of(input real rail_volts, input int k);
    real held = analog.params.sampled(k, rail_volts);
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

  // the same for cell 0
  function automatic int expected_code(input real rail_volts);
    return expected_code_of(rail_volts, 0);
  endfunction
endmodule
