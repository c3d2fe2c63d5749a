Design review of the plan
=========================

The plan was reviewed before any design work by reading, with only the requirements and the plan at hand, by
readers who had no part in it. They worked concrete cases by reading the kit's model files and by arithmetic,
without simulation, so every number in the failing cases is an estimate until a bench confirms it. A second reading
of the plan added case 14. A third reading, after the first circuit had landed, took the window trim, the drawn
core, the model and the logic where they meet what exists, and added cases 15 to 22. Case 18 rests on a transient
run of the settle bench at fast_hot as well. A fourth reading took the finished design as an integrator and a
production test engineer would use it, and added cases 23 to 29. Severity is what the case threatens if left as it was.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - The count latched at the first synchronised edge carries about 3.5 counts of latency, so with 256 counts
       after release codes 253 and 254 never occur and the window shrinks to about 792 mV.
     - fails linearity, narrows range
     - The ramp runs 256 + K counts and the code is 255 − (count − K), so every code is reachable. K is 18 counts, set from the first capture (see doc/failures.rst).
     - Icarus control bench (codes 255, 0 and both flags at the window edges); capture at 1.28 V and 0.52 V; the
       model's missing-code check comes with the model.
   * - 2
     - At reset the bus and ramp both sit at VRST and the comparator rests crossed. With the cell on the bus only
       3 cycles before release, a 1.30 V input can read as over.
     - risks whole circuit
     - Select from cycle 3, release at cycle 6. The comparator's output is first counted two cycles after the
       select, and its recovery from the crossed state takes 5.1 ns at worst. VRST is 20 mV or more above the
       highest input.
     - the project's row comparator_recovery (comparator bench, from the crossed state); capture bench cell 0
       at 1.28 V not flagged.
   * - 3
     - Charge sharing with the bus gives a gain of about 0.94, so one code is 3.3 to 3.7 mV of rail, and the
       quantization line alone breaks the budget at fast_hot.
     - risks whole circuit at fast_hot
     - IREF is trimmed at each corner inside the bench at 27 C, as production test would, from the codes of two
       known levels on cells 0 and 7. error_lsb is stated in the nominal 3.125 mV LSB.
     - capture bench prints iref_trim_ua and lsb_at_rail_mv; tests/test_measure.py holds the trim's arithmetic.
   * - 4
     - With a fixed IREF the 256 codes span only about 767 mV of rail at cap wcs, so the ends of 0.5 to 1.3 V read
       as under or over.
     - range not met at corners
     - IREF trim at each corner. The staircase runs from 1.28 V down to 0.52 V.
     - capture, readout and supply benches with the full staircase.
   * - 5
     - kT/C enters through all three conversions, and ramp sink thermal and flicker noise integrated over the ramp
       window add more, so 3 sigma is 0.5 to 0.65 mV, not 0.4 mV.
     - budget did not add up
     - Noise line 0.6 mV. Ramp capacitor 8 pF with doubled current, sink and mirror gates of 20 um² or more.
     - the project's row ktc_noise (noise_hold bench) and the noise_ramp bench, whose figures fill the error
       budget.
   * - 6
     - A half-width dummy does not cancel the VDDH term of the bootstrapped switch's charge, which moves the held
       value 1.6 to 4 mV from 3.0 to 3.6 V.
     - risks supply row
     - The dummy is sized from a VDDH sweep of the held value at the slowest edge and coldest temperature.
     - track bench pedestal_slope_mv_per_v; supply bench held_shift figures.
   * - 7
     - Select, bus-reset and ramp-reset gates swing to VDDH and carry VDDH-dependent charge, 2.3 to 3.6 mV in all
       with 1 to 2 um gates.
     - risks supply row
     - Select NMOS at most 1 um with a PMOS sized to cancel its charge. Each term is a budget line.
     - the project's row mux_supply_shift (mux bench); supply bench.
   * - 8
     - The kit's series resistance of the hv NMOS makes the track time constant 0.26 to 0.31 ns at slow_cold.
     - risks settling row
     - Switch W 15 to 20 um, 0.4 pF boost capacitor, time constant at most 200 ps at slow_cold.
     - settle bench at every corner.
   * - 9
     - After power-up a joining cell sits at 0 V and its kick reaches the rail about 1.3 ns before a neighbour
       samples.
     - risks whole circuit at slow_cold
     - Phases wider than 4 ns, and the kick is a budget line. Case 14 sets the final width.
     - settle bench kick_mv; capture bench judges the first burst after power-up.
   * - 10
     - No locked corner pairs ss and -40 C with VDDH 3.6 V and VDDL 1.08 V, where the level shifters are weakest.
     - risks every row
     - Level shifters sized at that crossing.
     - the project's row shifter_crossing (slow_cold with VDDH 3.6 V and VDDL 1.08 V); each block's shortest bench
       at four crossings (``make crossings``, results in the crossings document).
   * - 11
     - The logic in transistors over a whole conversion takes 30 to 45 CPU minutes.
     - cost
     - Analog supplies from the d_cosim conversion, the logic's VDDL from the routed netlist with its extracted loads
       and the toggles of a gate-level run through one conversion (OpenSTA), labelled an estimate.
     - power bench.
   * - 12
     - Readout shares the cell with the bus, so a second read of a cell is 12 codes off.
     - wrong codes for the user
     - A capture is read once. The logic acts on the rising edge of start and ignores one while busy, so a start
       still high at the end of a readout reads no cell twice.
     - Logic bench around the model (logic_bench row): a start while busy, a start held high past the end, a start
       with an empty mask, and a reset in mid-readout followed by a fresh capture and readout.
   * - 13
     - An hv PMOS on VDDL with its n-well on VDDH has its threshold raised above VDDL, so every conversion reads
       under.
     - fails every row
     - The last comparator inverter has its PMOS well on VDDL.
     - capture bench.
   * - 14
     - With 6 ns phases cell k + 3 turns on at the instant cell k samples, so a few tens of picoseconds of shifter
       skew let an empty cell pull the rail about 100 mV down as cell k opens.
     - risks whole circuit
     - Phases 5.5 ns wide, so a cell joins 0.5 ns after the previous one has opened and 1.5 ns before the next one
       opens.
     - the project's row joining_kick (settle bench with 5.5 ns phases), still open at 0.90 mV at tt; the capture bench
       uses the same timing.
   * - 15
     - The drawn core's children live in other files, which LVS does not read, and the whole-circuit decks
       included the drawn levels after the netlist, so the extracted array would be defined twice.
     - fails LVS and every whole-circuit row
     - The children are listed as schematic-only cells of the sample array's configuration, the decks include
       only the analog top, and every command bench lists the sample array.
     - LVS of signoff/sample_array.toml; scripts/spice.py refuses a deck that defines a subcircuit in two files,
       with tests in tests/test_decks.py.
   * - 16
     - 256 codes of 3.125 mV span exactly 0.5 to 1.3 V, so one end always reads a flag, and at slow_cold the codes
       span only 791 to 797 mV.
     - a row that could not be met as written
     - The window-end row puts 0.505 V and 1.295 V on cells 0 and 7 at every corner, after the production trim.
     - the project's row window_ends (window bench), which also prints the window's ends.
   * - 17
     - A linearity sweep over 0.5 to 1.3 V misses the end transitions where the window lies outside the range.
     - risks the linearity row
     - The model's sweep runs until both flags appear, with the IREF of its own trim at 27 C.
     - the linearity bench at every corner, which prints first_transition_v, last_transition_v and codes_found
       (256 at each corner, the first transition at 0.492 V at fast_hot).
   * - 18
     - Device stress was held at exactly the supply, and a run at fast_hot showed 4.33 V for about 45 ps across
       the boost capacitor's top plate and the switch gate at each track start.
     - a row that could not be met as written, device reliability
     - Two rows at VDDH 3.6 V: steady state at most VDDH and edges at most 3.96 V, with the largest excursion printed.
     - the project's rows stress_steady and stress_edge (stress bench) at slow_cold and fast_hot.
   * - 19
     - Later cells' falling phases and boosted gates couple into earlier held values, and cell 7 has none after it,
       so correction from cells 0 and 7 leaves 6/7 of one edge's shift at cell 3.
     - risks whole circuit once extracted
     - Hold nodes are drawn away from other cells' control wires, and coupling is its own budget line.
     - make coupling prints each hold node's extracted coupling and the residue at cell 3; whole_circuit on the
       extracted array.
   * - 20
     - A preset of the hold capacitors shrinks the kick at 1.3 V and grows it at 0.5 V.
     - a fix that could pass its row and fail in use
     - The kick is measured at both ends of the range, and no preset is used.
     - settle bench kick_high_mv and kick_low_mv, with joining_kick on the larger.
   * - 21
     - The plan gave 2.78 us a cell from a lead of 10 counts, and the logic uses 18.
     - clarity
     - The timing figures are taken from the logic with the lead of 19 counts that the window trim settled on. A
       conversion ends two cycles after its count is latched, so a cell takes 9 cycles plus its count, at most
       282 cycles (2.82 us), and eight cells that read under take 22.56 us.
     - tests/test_decks.py derives the longest cell time from the logic source, and every capture bench sizes its
       run by it; the logic bench checks each conversion's length and prints the longest readout;
       doc/datasheet.md gives the same figures in its conversion table.
   * - 22
     - The droop bench loaded each hold node with 5 fF, without the mux gate, its leakage or the swinging bus.
     - the droop row judged on less than the circuit
     - The droop bench instantiates the sample array and reads the other cells over the 25 us.
     - droop and droop_1mv on the extracted array at fast_hot.
   * - 23
     - start was a level, so a start still high when busy fell began a second readout of cells whose charge was
       already on the bus, and every code of it read valid.
     - wrong codes marked valid
     - start acts on its rising edge, and a start high as the control leaves reset counts only after it has been
       low at a clock edge.
     - the logic bench's held start across the end of a readout; tests/logic/control_tb.sv.
   * - 24
     - A start with an empty mask left the previous capture's bank_valid bits set.
     - stale codes marked valid
     - Every start edge that is not ignored clears every bank_valid bit, so bank_valid means converted since the
       last start.
     - the logic bench's start with mask 0 after a readout.
   * - 25
     - rst_n was released asynchronously into every register, so a release near a clock edge could leave the
       sequencer in an unknown state, against the asynchronous reset that the datasheet promises.
     - unknown outputs after reset
     - rst_n clears at once and is released through two flops.
     - reset_tb (releases between edges, unknown bits counted); the logic bench's resets released 3.7 ns after a
       falling edge; the planted fault code_without_reset.
   * - 26
     - Every conversion ran 288 cycles whatever its code, so one took 2.88 us and a readout 23.0 us against the
       specification's 2.56 us and about 21 us, and the comparator had nine cycles to settle where it needs 5.1 ns.
     - over the specification's conversion time
     - A conversion ends two cycles after its count is latched, or at the last count, and the ramp is released at
       tick 6. The ramp's reset from the bottom of its range settles within 0.11 mV in the 60 ns that this leaves
       (hand run of the ramp generator at slow_cold).
     - the logic bench checks each conversion's length against its count; the readout bench prints readout_us;
       the power row is averaged over the conversion from busy rising to busy falling.
   * - 27
     - The IREF trim read the bus and ramp nodes inside the macro, which production test cannot reach.
     - trim cannot be done in production
     - IREF is trimmed from the codes of two known rail levels on cells 0 and 7, then VRST from the same two
       cells' codes at the trimmed IREF.
     - tests/test_measure.py (the trim's arithmetic with known answers); window_ends at every corner.
   * - 28
     - The model fitted one quadratic across eight different cells and dropped its residue, and agreement was
       judged on whole codes, which pass any difference under 1 LSB.
     - the model's main figure could hide a gap of most of an LSB
     - Per-cell offset, gain and aperture delay from block runs at the corner, the sampler's departure as a table
       from a 17-level run of one cell, and agreement on fractional codes from the comparator's crossing instants.
     - model_agreement on agreement.code_diff_lsb; linearity at every corner; tests/test_model_params.py.
   * - 29
     - The shorted ramp cascode failed the linearity row at slow_cold alone, by 0.015 LSB, so any change to the
       model could leave the row without a caught fault.
     - a row without a working fault
     - The same patch also runs against ramp_linearity, and the linearity row gets a fault of its own whose
       faulted INL is at least 1.5 LSB at some corner.
     - the [[fault]] entries of signoff/housnap.toml.
   * - 30
     - The datasheet discarded flagged codes at the range ends and left the aperture delay's rail and drivers unnamed.
     - misread samples and misplaced instants
     - Flags, Limits of use, Aperture delay, Pins and settling rows say what they hold.
     - none, documents only
