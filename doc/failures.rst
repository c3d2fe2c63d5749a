Design failures
===============

Each failure met while designing housnap is listed with its cause and its fix. Figures are from schematic runs of
the named bench at tt unless another corner is given.

Sampler
-------

Bottom plate pulled below VSS at turn-on
   The boost capacitor's lower plate was released by track_b before the gate rose, and sharing charge with the gate
   pulled it to -0.67 V. The recharge PMOS then added a charge that depended on the previous sample. A small NMOS
   switched by track now lifts the lower plate to the rail first, and pgate_low is wider so that the top switch
   conducts before the top plate rises.

Dummy driven by track_b did little
   The dummy turned on before the boosted gate had released the hold node, so it took most of its charge from the
   rail and moved the VDDH slope by only 0.56 mV/V per um of width. The dummy is now driven from pgate, which rises only
   after the gate has fallen, and is 7 um wide from the 3.0 V and 3.6 V sweep.

Track bench phase width
   An edit of the track bench widened the phase from 5.5 ns to 20.5 ns, so the samples were judged at the wrong time.
   The phases are back to 5.5 ns and every figure quoted was made after the fix.

Pedestal slope against VDDH (open)
   With the dummy the held value still moves from +2.06 mV/V at 0.5 V to -2.23 mV/V at 1.3 V (track bench), against
   the budget's 1.7 mV/V. The dummy can centre the slope over the range but not flatten it, because the main switch's
   share of channel charge changes with the rail level. The supply bench shows what reaches the code.

Joining kick was the neighbours' share of the turn-off charge
   With the settle bench on the sample array and its real mux, a cell joining 1.5 ns before cell 3 opens moved
   cell 3's sample by 0.89 mV at 1.3 V and 0.90 mV at 0.5 V (settle, kick_high_mv and kick_low_mv at tt), against
   the project's 0.7 mV. Waveforms of cell 3 showed only 0.1 mV left of the join itself at the phase edge. The rest
   appears while its gate falls: with one more cell tracking, the rail side of the opening switch holds more
   capacitance through the neighbours' switches, so less of the switch's own charge returns to the hold node. The
   move does not scale with the rail level because the bootstrapped channel charge does not.

   Attempt 1, a slower gate fall (gate_cascode and gate_off 2 um in place of 4 um), gave 0.96 mV at 1.3 V, so the
   split does not settle towards the rail side within the fall. Attempt 2 put local charge on the rail: a capacitor
   from rail to vss of 1 pF gave 0.59 mV and 3 pF 0.18 mV at 1.3 V (hand-run copies of the settle deck at tt,
   without the 0.5 V case). The fix places the two end dummies of the hold capacitors, 1 pF each, on the rail. On
   the extracted array with pgate_low at 2 um, joining_kick reads 0.60, 0.61 and 0.55 mV at tt, slow_cold and
   fast_hot (settle bench), now set at 0.5 V, and the row is met.

   At the crossing of slow_cold with VDDH 3.6 V (the project's row joining_kick_crossing) it reads 0.84 mV, and at
   ff and 125 C with VDDH 3.0 V and wcs passives 0.97 mV. Attempt 3 was more rail charge: 3 pF in all gave 0.51 mV
   at tt at both ends, but 0.59 mV of settling in 1 ns at tt against the 0.5 mV stretch line, where 2 pF gives
   0.48 mV, so it was not taken. That attempt was run at tt, not at the row's own corner.

   Once the benches drove the cells through their level shifters and the shifter's out_b became the NOR of latch
   and out (Sampler judged through ideal drivers, and Joining cell slowed by the level shifter's overlap, below),
   the 2 pF design read 0.727 mV at slow_cold with VDDH 3.6 V (0.555 mV at 1.3 V). Two more attempts were run at
   that corner on the extracted array, each in the schematic and the layout alike, with the outboard rail-charge
   columns widened: ``signoff sim signoff/housnap.toml settle --corner slow_cold --at vdd=3.6`` on copies of commit
   1c5f37a patched with tests/attempts/rail_charge_3pf.patch and tests/attempts/rail_charge_4pf.patch, and the same
   command at tt.

   4. 3 pF in all: 0.554 mV (0.346 mV at 1.3 V) and 0.463 mV in 1 ns at slow_cold with VDDH 3.6 V; 0.374 mV and
      0.499 mV in 1 ns at tt.
   5. 4 pF in all: 0.428 mV and 0.629 mV in 1 ns at slow_cold with VDDH 3.6 V; 0.288 mV and 0.643 mV in 1 ns at tt.

   The 1 ns row is a stretch row and gates nothing, so the design takes 3 pF, the least charge that meets the row.
   On commit 3835b84 the settle bench reads 0.554 mV at slow_cold with VDDH 3.6 V, and joining_kick_crossing is met
   (0.543 mV in the CI run of commit 4f0d326, whose settle deck powers up in 100 ns).

Sampler judged through ideal drivers
   The settle, track, mismatch and droop decks drove the array's track and track_b pins from ideal sources through
   300 ohm, with both edges at one instant, while the real level shifter raised track about 250 ps before it
   lowered track_b. The settle deck also placed its step 1.5 ns and 1 ns before the phase pin's edge, not before the
   cell's sampling instant, which flattered both windows by the aperture delay. The decks now feed each cell through
   its level shifter, driven by the kit's buffer and inverter from a 1.2 V source through 50 ohm
   (benches/array_drivers.inc), and the settle deck finds cell 3's sampling instant in a first run and moves the step
   there with alterparam (Settle step timed from the sampling instant, under Bench and tool faults). The rows on the
   extracted array, before in the CI run of commit ee0dbac and after in the CI run of commit 4f0d326:

   .. list-table::
      :header-rows: 1
      :widths: 34 22 22 22

      * - Row (bench)
        - Corner
        - Before
        - After
      * - settling (settle), at most 1 mV
        - tt, slow_cold, fast_hot
        - 0.170, 0.114, 0.234
        - 0.131, 0.096, 0.185
      * - settling_1ns (settle), stretch, at most 0.5 mV
        - tt, slow_cold, fast_hot
        - 0.476, 0.473, 0.534
        - 0.490, 0.540, 0.553
      * - tracking (track), at most 1.5 mV
        - tt, slow_cold, fast_hot
        - 0.396, 0.201, 0.873
        - 0.372, 0.207, 0.859
      * - droop (droop), at most 3 mV
        - fast_hot
        - 0.358
        - 0.361
      * - joining_kick (settle), at most 0.7 mV
        - tt, slow_cold, fast_hot
        - 0.608, 0.615, 0.558
        - 0.364, 0.299, 0.389
      * - joining_kick_crossing (settle), at most 0.7 mV
        - slow_cold, VDDH 3.6 V
        - 0.848
        - 0.543
      * - cell_mismatch (mismatch), at most 0.2 mV, worst of five samples
        - tt
        - 0.266
        - 0.149

   The first runs through the real drivers, with the level shifter as it was and 2 pF of rail charge, missed
   joining_kick at slow_cold with 1.30 mV (Joining cell slowed by the level shifter's overlap). The after column is
   the final circuit: out_b of the level shifter is the NOR of latch and out, and the rail carries 3 pF.

Joining cell slowed by the level shifter's overlap
   Driven through its real level shifters, the settle bench on the extracted array read a joining kick of 1.30 mV at
   slow_cold and 1.13 mV at tt with VDDH 3.0 V, against 0.7 mV. out_b was an inverter from the latch node, whose
   rise waits for the weak cross-coupled load, so track_b fell about 250 ps after track rose. Meanwhile the joining
   cell's gate_off still held its boosted gate down while the boost path lifted it, so its gate rose late and
   slowly. out_b is now the NOR of latch and out. It falls one gate after out rises (117 ps at slow_cold with VDDH
   3.6 V and VDDL 1.08 V, shifter bench, skew_rise_ns) and rises only after out falls, so a cell opens only once its
   track phase has ended. The kick then read 0.433 mV at slow_cold and 0.359 mV at tt with VDDH 3.0 V with 2 pF of
   rail charge. The cost is delay: out_b's rise now follows out's fall through two series PMOS, and the aperture
   delay of cell 3 from the phase pin grew from 79 ps to 433 ps at tt (``make datasheet-runs``, commit 4ccbfed). With
   6 um series PMOS and a 1.5 um NMOS from out, shifter_delay read 1.0006 ns at slow_cold against 1 ns. With 8 um
   and 3 um it reads 0.991 ns there in the CI run of commit 4f0d326, and shifter_crossing 0.927 ns
   (``make crossing-x1-blocks``, commit db34953).

Cell-to-cell mismatch over its budget line (open)
   Eight cells taking one 0.9 V rail in turn, over five fixed-seed samples at tt, spread by 0.45 to 0.65 mV, and cell
   3 departs from the line through cells 0 and 7 by up to 0.39 mV (mismatch bench, schematic), against the budget's
   0.2 mV. On the extracted array the same bench reads up to 0.26 mV, one sample of five over the line. Hand-run
   copies of the worst sample with mismatch left on one group of devices at a time gave a cell-to-cell sigma of 0.13
   mV from the sampling switch alone, 0.12 mV from the dummy, 0.03 mV from the rest of the bootstrap circuit and 0.006
   mV from the capacitors. The charge that a threshold mismatch moves grows with the square root of the gate area, so
   a larger switch or dummy makes it worse, and only a larger hold capacitor would divide it.

   Three attempts were run on the schematic array with the mismatch bench at tt (five fixed seeds) and the settle
   bench at tt, against the schematic's own 0.39 mV worst residue and 0.15 to 0.22 mV cell sigma (the settle bench
   gives a 0.52 mV joining kick and 0.51 mV in 1 ns at tt with VDDH 3.0 V, where it converges).

   1. Without the dummy the worst residue read 0.40 mV and the cell sigma 0.14 to 0.21 mV, no better.
   2. A 1.5 pF hold capacitor (31.6 um square) divided the cell sigma to 0.09 to 0.14 mV and the worst residue to
      0.25 mV, which scales the extracted 0.27 mV to about 0.17 mV. The joining cell then draws more charge from the
      rail, and the joining kick rose to 1.01 mV at tt and 1.21 mV at VDDH 3.0 V, with 1.9 mV of settling in 1 ns.
      The joining kick row (0.7 mV, met at 0.56 to 0.62 mV) would fail at every corner.
   3. A 1.5 pF capacitor with a 30 um switch and a 10.5 um dummy, which keep the track time constant, read a worst
      residue of 0.20 mV, but its cell sigma of 0.13 to 0.23 mV was no smaller than the baseline's, so that figure
      was a kind draw of the seeds. The joining kick read 1.04 mV at tt.

   The design kept 1 pF, and the row stayed open at 0.27 mV (extracted array, mismatch bench).

   The reading that the residue falls only with the hold capacitance left out a term. The kit's mismatch card gives
   every device a 3 nm absolute length error besides its threshold term, and at L 0.45 um that moves about four
   times the charge that the threshold does: about 0.42 against 0.10 fC on the sampling switch and 0.14 against
   0.06 fC on the dummy. Its charge grows with W, not with the square root of the gate area, so a narrower switch
   and a longer dummy of the same W times L each divide it. The extracted netlist splits the switch into four
   devices of 5 um and the dummy into two of 3.5 um, each with its own length error, so the extracted array spreads
   less than the schematic, where the switch is one device of four fingers.

   Once the benches drove the cells through their level shifters, commit 3835b84 read 0.149 mV worst of CI's five
   samples on the extracted array (0.149 mV in the CI run of commit 4f0d326), and the row is met there.
   Over twenty fixed seeds (``make mismatch-seeds``) it reads 0.521 mV worst, one sample of twenty over 0.2 mV and
   a residue sigma of 0.11 mV; the schematic (the same command with ``--schematic``) reads 0.570 mV worst, twelve
   of twenty over, sigma 0.154 mV. Three attempts at tt were judged over the same twenty seeds, each in the
   schematic and the layout alike, on copies of commit 3835b84 patched with the named file under tests/attempts/
   and run with ``signoff sim signoff/housnap.toml mismatch --corner tt --samples 20 -j 2`` after ``make layout``,
   and with ``--schematic``:

   4. The dummy at L 0.9 um and W 3.5 um, its W times L kept (cell_mismatch_dummy_long.patch): extracted
      0.474 mV worst, five of twenty over, sigma 0.138 mV; schematic 0.468 mV worst, twelve over, sigma 0.138 mV.
   5. The switch at W 16 um and the dummy at W 5.6 um, their ratio kept (cell_mismatch_main_narrow.patch):
      extracted 0.408 mV worst, five over, sigma 0.094 mV; schematic 0.465 mV worst, ten over, sigma 0.129 mV.
   6. Both, with the switch at W 14 um, the narrowest that the settling row's time constant leaves room for, and
      the dummy at L 0.9 um and W 2.45 um (cell_mismatch_both.patch): extracted 0.255 mV worst, three over,
      sigma 0.068 mV. The settle bench at tt on the extracted copy read 0.134 mV of settling, 0.849 mV in 1 ns
      (0.499 mV on the design with the same deck) and a joining kick of 0.204 mV. The track bench at fast_hot read
      0.524 mV, against 0.859 mV on the design in the CI run of commit 4f0d326.

   No attempt brings the twenty samples within 0.2 mV. On the extracted array the longer dummy alone reads worse
   than the design, though it reads better on the schematic, and the samples of one seed do not pair from one
   netlist to the next, so twenty seeds rank the designs only coarsely. The sixth halves the worst sample and the
   spread, but leaves three samples over the line where the design leaves one, so twenty seeds do not show it
   better by the row's own test, and a narrower switch moves the settling, tracking, pedestal and trim figures
   that every other row rests on. The design keeps the 20 um switch and its dummy. CI's five samples meet the row,
   and the twenty-seed figure stands on the list of open items as cell_mismatch_seeds.

Gate oxide at switching edges
   The level shifter raises track about 250 ps before it lowers track_b. In that overlap pgate_low emptied pgate
   into the boost capacitor's lower plate while gate_off still held the gate at VSS, so the top plate rose 4.05 V
   above the gate (recharge PMOS gate to drain, top switch drain to source, pgate_high gate to source). The stress
   bench at fast_hot with VDDH 3.6 V had it above 3.96 V for 44 ps. A 4 um bottom_reset cut the peak as well, but
   raised the joining kick to 1.05 mV (settle bench) and the tracking error to 0.79 mV (track bench) at tt, and was
   dropped. pgate_low at 1.5 um in place of 3 um brought the worst pair to 3.94 V, set now by a level shifter's latch,
   but with the extracted array and the rail dummies it read 0.50 mV of settling in 1 ns at tt and 0.57 mV at
   fast_hot. pgate_low is 2 um: the stress bench reads 3.944 V at fast_hot and 3.914 V at slow_cold, unchanged, and
   the settle bench reads 0.48 mV in 1 ns at tt and 0.54 mV at fast_hot (extracted array). The 1 ns row is a
   stretch row.

Steady-state stress just above VDDH (open)
   The stress bench reads 3.602 V in steady state at slow_cold and fast_hot with VDDH 3.6 V, against the project's
   row at VDDH (3.5999 V at the supply node). While the ramp recharges, its reset NMOS couples the ramp's rise into
   its gate, and the ramp-reset shifter's output PMOS holds it 2.1 mV above VDDH for about 10 ns. Leakage leaves the
   boost capacitors' plates up to 0.6 mV beyond the rails as well. A wider output PMOS would only divide the 2.1 mV,
   and the leakage term stays, so no sizing holds a limit that lies 0.1 mV above the settled supply. Three attempts
   were run with the stress bench at fast_hot and VDDH 3.6 V (extracted array, schematic shifters and ramp).

   1. Output PMOS of every level shifter at 6 um in place of 3 um: 3.6011 V, the ramp-reset shifter's overshoot
      halved.
   2. Ramp reset NMOS at 2 um in place of 4 um, which halves its gate coupling: 3.6006 V, set now by drain-source
      pairs in the sample array.
   3. Both together: 3.6005 V. The array's devices stay 0.6 mV beyond the rails from leakage at 125 C.

   None of them brings the figure to the settled supply, and each costs drive or reset speed, so the design is
   unchanged and the row stays open at 3.602 V.

Converter
---------

Comparator delay of 50 ns
   The first-stage output slewed 0.7 V from its low rail, and the uncascoded tail's current moved with the input
   level, so the delay changed by 2.2 ns over the range. The tail is cascoded, the first stage node is lighter and
   the second stage is clamped: delay change 0.16 ns (comparator bench).

Bias current moved with VDDH
   The NMOS feeding the PMOS bias mirror had VDDH across it. A two-diode reference stack now cascodes that branch,
   which avoids a self-biased cascode loop with its zero-current state.

Delay moved with the input level
   The input pair's output conductance changes with the common-mode level. An eight-unit NMOS load with one unit as a
   diode on the output swamps it.

Offset moved with the input level at fast_hot
   A one-diode clamp on the second stage conducted at the trip point at 125 C. A two-diode clamp fixes it.

Tail cascode in triode at slow_cold
   With a 1.30 V bus at VDDH 3.0 V the pair's source-gate voltage of 1.35 V left the tail cascode no headroom. A
   wider pair (W/L 12) and a stronger cascode bias diode leave 0.05 V of margin.

Comparator noise above its share (open)
   The first loads of 0.5 um² gave 410 uV of input noise. Loads of 16 um² bring it to 125 uV (noise_ramp bench), still
   above what the 0.6 mV noise line allows with the ramp's 127 uV and kT/C. A 96 fF capacitor on the first stage cut
   it to 95 uV but made the delay change 5 to 45 ns, and was taken out. The next step is a pole that does not move
   with the input level, or more pair current.

No ramp slip moves the model's INL by 1.5 LSB
   The linearity row's only planted fault, the shorted ramp cascode, reads 0.78, 0.82 and 0.23 LSB at tt, slow_cold
   and fast_hot with the per-cell model, under the row's 1 LSB, so the row was to get a circuit fault of its own
   whose model INL reaches 1.5 LSB at some corner. Each try below ran the linearity bench on a copy of the tree with
   one slip (`signoff sim signoff/housnap.toml linearity --corner CORNER -j 1`).

   1. The ramp cascode typed 2 um wide in place of 20 um: 0.122 LSB at tt and 0.172 LSB at fast_hot (copy of commit
      8b47884), and 0.137 LSB at slow_cold once the block transient's step was held to 0.5 ns (copy of commit
      5bd0346; before, that run stopped at power-up). The narrow cascode still keeps the sink's drain above its
      saturation voltage over the ramp's range, and the trim takes up the lower current.
   2. Slips that bend the ramp further were estimated first in DC runs of the ramp generator alone, with IREF trimmed
      again at 27 C for each (about 25 slips). The trim raises IREF and with it the cascode's bias, which holds the
      estimates at 1.2 to 1.35 LSB (the cascode's bias PMOS 40 um long in place of 4 um, its bias diode 10 um wide in
      place of 1 um, the bias branch's NMOS 1.05 um wide). Each of these needs an IREF 40 to 70 % from the corner's,
      and with the bias PMOS 40 um long the first trim capture at slow_cold read cell 7 at 0.62 V as under, so the
      bench stopped with no value. The cascode tied as a diode from the ramp stalls the ramp below 0.8 V (0.70 to
      0.50 V took 3.4 us at tt in a hand run of the ramp generator), which puts the trim's 0.62 V below the window.
   3. Comparator slips at slow_cold, where its headroom is least (copies of commit cdf446c): the tail cascode's bias
      diode 50 um long in place of 5 um read 0.180 LSB; the input pair's wells on VDDH in place of their common
      source stopped the block transient at 87 ns as in 1; the output diode of the first stage's load left out gave
      an offset so large that the comparator's output rose before the ramp crossed the bus, and the bench refused
      the fit.

   A slip strong enough to move the INL by 1.5 LSB also moves the ramp's current so far that the trim from codes
   no longer finds its window. The row keeps the shorted cascode and the pending list holds the missing fault.

Interface
---------

Level shifter output through two inverters
   The slow latch edge was in series with both inverters, which gave 0.6 to 0.9 ns. Each output is now one inverter
   driven from the opposite latch node: 0.35 ns rise and 0.51 ns fall (shifter bench).

Level shifter stall at the weak crossing
   At ss, -40 C, VDDH 3.6 V and VDDL 1.08 V a pull-down to load ratio of 4 lost to the PMOS. The ratio is 13, about
   three times the stall point.

Mux VDDH shift of 1.0 mV
   With 1 um gates the PMOS is mostly off between 0.5 and 1.3 V, so only its overlap cancelled the NMOS channel
   charge. A 0.5 um NMOS nulled by a 1.5 um PMOS gives 0.235 mV at tt and 0.444 mV at fast_hot (mux bench).

Control logic
-------------

Glitching switch controls
   The select and reset outputs were decoded combinationally from the cycle counter, and the Icarus control bench saw
   a zero-width pulse on the ramp reset at every clock. Through d_cosim such a pulse reaches the analog switches. The
   outputs are now registered.

Crossing at the last count read as under
   With the conversion ending at count 255 + K - 1, a crossing latched on the last count was reported in the same
   cycle as the code, before the latch had taken it. The conversion now runs one cycle longer.

Start held high read a capture twice
   start was taken as a level, so a start still high when busy fell began a second readout of cells whose charge was
   already shared with the bus, and every code of it read as valid. start now acts on its rising edge. The logic bench
   holds start high past the end of a readout, and the control with a level start fails it.

Start lost on a clock edge in d_cosim
   With start on its rising edge, the readout bench at tt gave no code at all, because the decks change start on a
   rising clock edge. Inside d_cosim the control took the new start into its edge register at that edge while its
   sequencer still saw the old value, so the edge was never seen. The d_cosim wrapper now delays start and the mask by
   0.2 ns, the least input delay of the constraints, as the chip's launching register would.
   tests/logic/cosim_tb.sv changes start on a rising edge and fails with the wrapper as it was.

Code window 25 mV high
   The first capture read cell 0 (1.28 V) as code 241 and cell 7 (0.52 V) as under. The sampler's pedestal lowers
   every held value by 10 to 25 mV against VRST, which sets the ramp start, so the window sat at 0.525 to 1.324 V. The
   lead K is 18 counts in place of the planned 10, which centres the window on 0.90 V (cell 0 code 249, cell 7
   code 6 in the capture bench).

Window end at slow_cold on the extracted array
   With the extracted sample array and pgate_low at 2 um, the code window at slow_cold sat about 3 mV high, and
   0.505 V on cell 7 read under (window bench, window_ends). The codes at slow_cold span only about 793 mV, so the
   window's centre must be held within a few millivolts. The lead is now 19 counts, which moves the window one code
   lower, and the trim at 27 C raises VRST from 1.32 V until the window's centre sits on 0.9 V. The window bench then
   reads 0.5003 to 1.2997 V at tt (VRST 1.3216 V), 0.5035 to 1.2966 V at slow_cold (1.3200 V) and 0.4939 to
   1.3029 V at fast_hot (1.3216 V).

Logic power missed the clock network
   The first power estimate ran the synthesised control in transistors from an ideal 50 ohm clock source, which
   charged every flip-flop's clock pin from outside the measured supply, and there was no clock tree. It read 291 uW.
   Timed from the routed netlist with its extracted loads and the toggles of a gate-level run, the same control drew
   577 uW, of which 330 uW went into the 145 flip-flops and 229 uW into the clock tree and its wires, which with
   VDDH would have left the power row at its 700 uW limit. Most registers load once a conversion or once a readout,
   so the code bank, the result, the latched count and the sequence registers now take clocks gated by the kit's
   integrated clock gate (11 gates). Only 24 flip-flops see every edge, and the routed control draws 189 uW (OpenSTA
   at typical, flow bench's routed netlist, one conversion of cell 3).

Bench and tool faults
---------------------

Staircase step corrupted the opening cell
   The capture's rail stepped 0.5 ns after each nominal phase edge, but the real sampling instant lags the phase pin by
   the buffer, the level shifter and the gate fall. At ss and 27 C the previous cell was still conducting when the
   rail moved, and the trim read cell 0 at 0.99 V in place of 1.26 V (bus gain 0.65), so slow_cold read cell 7 as
   under. The rail now steps 1.1 ns after each edge, and the capture reads 0 LSB at slow_cold.

Staircase step reached the cell that had just sampled
   Once the level shifter's out_b became the NOR of latch and out, each cell sampled 0.4 to 0.6 ns after its phase
   edge, and the rail's step 1.1 ns after the edge came only about 0.5 ns after the sampling instant. At ss and 27 C
   the trim's 760 mV fall from cell 0's level to cell 1's still moved cell 0. The trim read a bus gain of 0.9413 in
   place of 0.9582, about 13 mV over the 760 mV span, and set IREF 4 % low. The code window then spanned 788 mV and
   sat at 0.5123 to 1.3000 V with VRST at its 1.32 V floor, and window_ends flagged cell 7 at slow_cold (window bench,
   CI run of commit 76f4516). The rail now steps 1.4 ns after each edge, about midway between two sampling instants,
   and in the CI run of commit 4f0d326 the same bench reads a bus gain of 0.9582 at slow_cold, the window at 0.4998 to
   1.2971 V before the VRST trim, and no flagged cell at any corner. The next cell has 1.0 to 1.2 ns to settle in
   place of 1.35 to 1.5 ns, which the settle bench's 1 ns figures (0.49 to 0.72 mV for 200 mV) put at about 0.3 mV for
   109 mV steps.

Planted sampler fault hidden by the extracted array
   The first CI run with the drawn array reported that the fault boot_cap_to_vss no longer failed the tracking row.
   Its patch changed only the bootstrap switch's schematic, and every sampler bench now simulates the netlist
   extracted from the layout. The patch now returns the boost capacitor's lower plate to VSS in the schematic and in
   the layout script alike (LVS of the patched copy matches), with `make layout` as its build, and the track bench
   reads 107 mV at tt on the patched copy.

Logic power run stalled on a clock edge
   In the same CI run the power bench's transistor run of the synthesised logic stopped at 250 ns with 'timestep too
   small' on the clock node, after the lead of 19 counts changed the netlist. The clock came from a 50 ohm source
   straight onto the flip-flops' clock pins. A 20 fF wire load on the clock net, which the net has anyway, lets it
   run through (122.6 uW in a hand-run copy of the deck; a copy with 200 ps clock edges ran as well).

Supply bench time-out
   With its three captures one after another, the supply bench at -40 C passed signoff's 30-minute limit on a loaded
   machine. The three captures now run in parallel, each in its own folder with one ngspice thread, and the
   whole-circuit benches allow 60 minutes.

Operating point by transient fallback
   The CI run of signoff noted that the settle, track, mismatch and noise_hold decks reached their operating point
   only by ngspice's transient fallback. settle, track and mismatch now start every source at 0 V, so the operating
   point at t = 0 is the unpowered circuit, which converges directly. In noise_hold the boosted gate has no DC path
   while the cell tracks, so its .noise ran about a state the circuit does not hold. The deck now runs the tracking
   cell in a transient first, reads the boosted gate's level (3.500 V at tt), holds the gate there through a
   100 Mohm keeper for the operating point, and runs .noise about it; it prints the gate's departure from that level
   (gate_state_mv, -0.05 mV at tt) beside kT/C (ktc_ratio 1.000 at tt). None of the four decks reports the fallback
   in the CI run of commit 4f0d326.

Settle step timed from the sampling instant
   The settle deck finds cell 3's sampling instant as scripts/aperture.py does: the rail slews at 45 mV/ns, rising
   and then falling, and the difference of the two held values over twice the slope places the instant against
   the slew's centre. The step then starts 1.5 ns and 1 ns before that instant. On commit 3835b84, centred at 1.2 V
   and read 3.5 ns after the phase edge, the deck placed the instant 419 ps after the phase pin's fall at tt
   (aperture_ps), and a copy centred at 0.9 V, the level of scripts/aperture.py, 432 ps. scripts/aperture.py gave
   450 ps for cell 3 (``signoff sim benches/datasheet.toml aperture --corner tt``), 18 ps apart.

   The cause was the time at which both read the held values. A held node keeps 0.15 % of the rail's later swing
   and 0.17 % of its tracking neighbour's (coupling script, extracted array), and scripts/aperture.py read every
   cell at the end of a burst whose rail slewed on for 9.5 ns after cell 3 held, which placed cell 3 15 ps late and
   each earlier cell 3 ps later than the next (460 ps for cell 0, 445 ps for cell 5). Both now read each value 1.2
   ns after its own phase edge, and the deck centres its slew near the instant, where its unit gain costs nothing.
   On commit 4ccbfed the copy of the deck centred at 0.9 V reads 433.9 ps at tt, against 433.3 ps for cell 3 from
   scripts/aperture.py, and cells 0 to 5 agree within 4 ps (both on the extracted array). The copy is
   benches/settle.sp with the slew's levels 1.065 and 1.335 V replaced by 0.765 and 1.035 V, run with
   ``signoff sim signoff/housnap.toml settle --corner tt --at vdd=3.3``.

Mismatch bench: a neighbour's first swing from 0 V
   Taking their first rail level in turn from 0 V, the cells kicked each other through the 1.8 fF between
   neighbouring hold nodes (coupling script, extracted array): a neighbour's first swing moved every cell but the
   last by 1.2 to 1.4 mV, and the residue read 0.13 to 0.72 mV over five samples at tt. In a burst each cell's
   neighbour is already tracking when it opens, as a previous capture leaves them. The deck now lets all eight cells
   take the rail together first, then in turn, and reads 0.05 to 0.34 mV over the same five samples.

Settle deck kept every node after each reset
   With eight transients, the settle deck at slow_cold was killed by the kernel's out-of-memory handler at 2.8 GB
   while eight more decks ran beside it. Its save command stood in the control block, and each reset that an
   alterparam needs cleared it, so every transient after the first kept every node of the extracted array. The
   saved vectors are now a .save card, which outlives each reset, and the deck stays at 42 MB with the same figures
   at tt. The track, droop and readout_mux decks had the same pattern and take the same card.

Settle deck powered up for 90 % of each run
   The settle deck ramped its supplies over 200 ns and began the burst at 294.5 ns, so each of its eight transients
   spent 300 ns at a 20 ps step before the 30 ns that it measures. With the level shifters in the deck, each run
   took about 16 minutes in CI, and the deck ran at five corners in signoff/housnap.toml and three more in
   signoff/sample_array.toml. The supplies now ramp over 50 ns and the burst begins at 94.5 ns. At tt the figures
   moved by at most 0.013 mV (error_1ns_mv 0.503 to 0.490, kick_mv 0.3735 to 0.3644, error_mv 0.130 to 0.131;
   ``signoff sim signoff/housnap.toml settle --corner tt --at vdd=3.3`` on commit 4ccbfed and on a copy with the
   shorter power-up, extracted array), and a run takes 5 to 7 minutes in the CI run of commit 4f0d326.

Sign-off over 30 minutes
   With every control of the array behind its level shifter, the CI run of commit 76f4516 took 49 minutes on eight
   cores, of which the settle deck's eight runs were about 16 minutes each at eight corners. With the shorter
   power-up of the settle deck (5 to 7 minutes a run) and nothing else changed in the benches' cost, the CI run of
   commit 4f0d326 took 40 minutes and that of commit 8ff1a1d 38 minutes, 237 CPU minutes in all: the macro's
   simulations 26 minutes, its planted faults 9 more (the faulted track deck at slow_cold alone), and the flow 2.4
   minutes before them. Five changes followed, each tried on one bench at one corner first:

   - The track deck powers up in 50 ns and opens its first phase at 100 ns, where it took 200 ns and 300 ns. With
     that, KLU runs it and the planted boost-plate fault at tt, slow_cold and fast_hot (the longer power-up had
     stalled KLU on the fault at slow_cold): 2.5 minutes a run on one core where Sparse took 7 at slow_cold, with
     the same figures as Sparse on the shorter power-up, 0.368, 0.197 and 0.859 mV, against 0.372, 0.207 and
     0.859 mV with the longer one in the CI run of commit 8ff1a1d (`signoff sim signoff/housnap.toml track
     --corner CORNER -j 1`, with and without tests/faults/boot_cap_to_vss.patch, which read 101, 106 and 2.1 mV).
     The droop deck keeps Sparse: KLU saved 10 % of its one run (3.8 against 4.3 minutes at fast_hot, the same
     0.3606 mV).
   - The benches that trim at one corner and supply (capture, readout, supply, power, window and agreement at tt;
     capture and window at slow_cold and fast_hot) ran the same two trim runs up to nine times. spice.run now keeps
     the log of each trim run of a sign-off under a digest of all that ngspice reads for it, and a later identical
     run takes that log and says so in its command log. At tt, capture and window side by side read the same trims
     and figures (0.4272 LSB, window 0 flagged) with one trim run each.
   - The flow bench and the power bench make the routed control themselves under a lock (scripts/flow.py, built),
     so the flow overlaps the macro's simulations instead of preceding them.
   - The settle crossings, two runs of 5 to 7 minutes, start first among the project's own rows.
   - The settle deck powers up in 20 ns and opens its burst at 54.5 ns, where it took 50 ns and 94.5 ns. Each run
     takes about a quarter less (367 against 493 s at tt beside eight other runs). Its figures at the corners'
     own supplies, before and after (`signoff sim signoff/housnap.toml settle --corner CORNER -j 1`): settling
     0.131 to 0.136, 0.096 to 0.096 and 0.185 to 0.197 mV at tt, slow_cold and fast_hot; the 1 ns step 0.490 to
     0.494, 0.540 to 0.541 and 0.553 to 0.552 mV; the joining kick 0.364 to 0.364, 0.299 to 0.296 and 0.389 to
     0.389 mV; joining_kick_crossing 0.543 to 0.541 mV. The largest move, 0.012 mV, is 1 % of the settling row's
     limit. The drawn array's own run (signoff/sample_array.toml, with the kit's buffer and inverter extracted)
     moved from 0.142, 0.100 and 0.185 mV in the CI run of commit 8ff1a1d to 0.147, 0.099 and 0.187 mV in that
     of commit ed3808e.

   With all five, the CI run of commit ed3808e on a clean clone took 23.4 minutes and 154 CPU minutes: the macro's
   simulations 18.3 minutes with the flow among them, and its planted faults 4.9 more. Nine runs took their trims
   from another bench's (seven at tt, one each at slow_cold and fast_hot), and every figure of the capture benches is
   the same as in the CI run of commit 8ff1a1d. The CI run of commit 8db017a, with the same benches, took 26.8
   minutes and 176 CPU minutes: its faults took 5.6 minutes in two rounds, because signoff gives each planted fault
   an equal share of the run's cores and nine gave each of the four faults two, so the third corner of the faulted
   track and linearity benches waited. The macro's run then took twelve, three for each fault (one a core since, in
   the entry below). The CI run of commit 2295f3e took 30.1 minutes and 222 CPU minutes, with its faults in 3.4
   minutes; the same trim run's capture at tt, alone on one core, took 191 s then where it had taken 117 s two and a
   half hours before, so the machine ran about 1.6 times slower than in the run of commit ed3808e. The capture,
   agreement and supply benches at tt then also shared their capture at 27 C and 3.3 V, which is one deck in all
   three. The CI run of commit d486de5 on a clean clone, with that too, passed in 31.0 minutes and 229 CPU minutes
   (macro simulations 27.4 minutes, faults 3.3), with every figure as in the run of commit ed3808e, while the machine
   stayed slow: the same capture alone on one core took 189 s just after it. Whether .ci/run stays under 30 minutes
   therefore rests on the machine's speed: about 23 minutes at the morning's speed and 31 at the slower one.

   Tried and dropped: the logic's clock as d_source events in place of the analog pulse source, whose four
   breakpoints a period shorten the analog steps. On the trim run's capture at tt it took 72 s on one core against
   117 s, with the same codes, but only with the largest step at 1 ns: at 1.5 ns and 2 ns, and at 1 ns at fast_hot,
   ngspice stopped with a timestep too small where the logic's outputs first changed (201.06 ns), and with the clock
   started earlier it stopped at 3.59 us at fast_hot instead. A bench that fails at one corner is no saving, so
   the capture decks keep the pulse source. Also dropped: `.options xtrtol=7`, which keeps the analog truncation
   tolerance that ngspice lowers to 1 when a deck holds XSPICE devices. The same capture at tt read the same codes
   in 165 s against 190 s, but moved the held values by 30 to 60 uV, so the decks keep ngspice's setting.

CI run past the deck benches' time-out
   The CI run of commit dfd9a9c after the session exited 2 after 5169 s with the macro's spec check failed, where
   .ci/run on a fresh clone of the same commit here had passed in about 37 minutes (spec check 1658 s, faults 357
   s). Only that run's closing lines are known. They give the faults check 375 s, so the spec check took about
   4,600 s there, but they do not name the failed item, and whether a run passed its time-out or stopped otherwise
   cannot be told from them. The passing run shows the margin that was left: eighteen signoff runs at once on eight
   cores (twelve for the macro, three for the drawn array and one for each converter block) stretched each
   simulation to about twice its time alone, and the deck benches kept signoff's default time-out of 30 minutes.
   There the droop deck at fast_hot took 15 of them, the macro's settle decks 6 to 11 and the array's 11 to 12,
   so a phase about two times slower than that run ends them. The model's Icarus runs had a guard of 5 minutes,
   and took about 1 beside the other runs.

   Fix: every deck of the macro that runs for minutes allows 60 of them, as the whole-circuit benches do (the
   settle, track, droop and mismatch decks, and the array's settle deck), the linearity bench 60 in place of 20, the
   agreement bench 60 in place of 40, and the model's runs 20 minutes. No bench, limit or figure changed. The
   Makefile sizes the sign-off to the machine's cores, where it had fixed counts for eight: the drawn array and the
   converter blocks run one after another beside the macro on a quarter of the cores, rounded up.

   The macro's run first took one simulation a core. .ci/run on a fresh clone of commit a08e3ca then passed in 46.0
   minutes and 287 CPU minutes, with every verdict and figure of the run of commit dfd9a9c; each run beside the
   others took less time (the droop deck 9.5 minutes, the longest capture 13.5), but the spec check took 1906 s and
   the faults check 821 s, since eight cores gave each of the four faults two and the three-corner ones took two
   rounds. The macro's run now takes three simulations for every two cores (twelve on eight), as before, so that
   each fault takes one core for each corner, and the 60 minutes hold about four times the longest deck's 15. With
   that, .ci/run on a fresh clone of commit f1298fd passed in 39.0 minutes and 283 CPU minutes (spec check 1812 s,
   faults 491 s), and the values.csv and table.md of every configuration are the same as in the run of commit
   dfd9a9c. There the droop deck took 15.4 of its 60 minutes, the longest capture 17.2 of 60 and the array's
   settle decks up to 12.3 of 60. A trim run of the capture bench at tt alone on one core took 171 s before these
   runs (``signoff sim signoff/housnap.toml capture --corner tt --samples 0 -j 1``), against the 117 s and 189 s
   of the entry above. The CI run of commit 68f0915 passed in 41.5 minutes and 302 CPU minutes with the same
   values.csv and table.md, the droop deck taking 17.5 of its 60 minutes and the longest capture 19.9.

   Not run: .ci/run on two cores. At about 300 CPU minutes it would take over two hours there, past the 120 minutes
   that CI allows, so a two-core machine needs cheaper benches first (an estimate from the CPU minutes above).

Shorted ramp cascode no longer failing the linearity row
   The planted fault that shorts the ramp's cascode failed the linearity row in the CI run of commit ee0dbac at
   slow_cold alone, with 1.015 LSB against 1 LSB. In the CI run of commit 76f4516 it read 0.41, 0.82 and 0.72 LSB at
   tt, slow_cold and fast_hot, and with the capture's step moved 0.46, 0.81 and 0.73 LSB, so the row no longer
   catches it. The 4 um sink's own output resistance keeps the faulty ramp within 2.5 mV of a line, which is under
   1 LSB, so the fault is within the specification's linearity and stays listed as a fault that its row misses. A
   second entry plants the same patch against the ramp bench's own row, ramp_linearity, which reads 2.53 mV against
   0.5 mV at tt under it. That bench measured the ramp's floor as the last point where its slope came back within
   1 %, which a faulty ramp never does, and the failed measure voided the run; the floor is now printed only where
   it exists.

Double clock edges through the bridge
   An adc_bridge with in_low below in_high gives an unknown state between them, and Icarus saw two rising edges per
   clock (0 to x and x to 1). Every adc_bridge now has in_low equal to in_high.

Stress counted in the first half of an edge
   The stress bench first started each edge at its control's mid crossing. The level shifter latches had by then
   moved 25 mV beyond the rails, which read as 3.82 V in steady state. An edge now starts 100 ps before its
   control leaves a tenth of its swing, because the logic's buffers kick their outputs before they move.

Print step capped the time step
   A transistor run of the synthesised logic took 5 minutes for 100 ns, because a 20 ps print step also became the
   largest time step. With a 1 ns print and maximum step the same run takes under 2 minutes.

KLU stalled the droop run
   With every transient deck moved to KLU, the droop deck at fast_hot stopped at 211 ns with a timestep too small on
   a track wire in the CI run on a clean clone, so the droop rows were not measured. The droop deck keeps the Sparse
   solver, which it had met the rows with (it is one run of 1.6 minutes).

Logic power run behind the code bank
   The code bank added the ports bank_cell, bank_code, bank_over, bank_under and bank_valid to the control, and the
   power bench still instantiated the synthesised netlist with the old ports, so ngspice refused it and the power
   row was not measured in the same CI run. The bench now ties bank_cell low and loads the bank outputs like the
   others.

KLU stalled the planted boost-plate fault
   In the same CI run the planted fault boot_cap_to_vss, which the tracking row must catch, gave no value at
   slow_cold: with KLU the faulted track deck stopped with a timestep too small, and the fault went uncaught. The
   track deck keeps the Sparse solver and only its larger maximum step.

Sampler runs stopped at power-up with the ramp cascode shorted
   The model's sampler runs first drove the readout's controls up with the supplies, as the aperture bench did. At
   slow_cold with the planted fault ramp_cascode_short, two of the five runs stopped at 87 ns with a timestep too
   small on vddh, where the ramp reset closed (`signoff sim signoff/housnap.toml linearity --corner slow_cold` on a
   copy with the fault's patch), so the linearity row gave no value there. A smaller first step (10 ps in place of
   50 ps) still stopped one of them. The controls now rest at their levels from time 0, as the transient's do, and
   all five runs complete at tt, slow_cold and fast_hot, with and without the fault (30 runs, hand-run from the
   decks of those benches).

Block transient stopped at power-up under a ramp fault
   In the CI run of commit d2acae7 the faults check reran the linearity bench with the ramp cascode shorted, and at
   slow_cold the model's block transient stopped with a timestep too small on vddh at 87 ns, during the supply ramp,
   so the fault gave no value there. The same deck with the largest time step held to 0.5 ns in place of 2 ns runs
   through in 119 s, and the block transient now uses that step. With it the linearity bench at slow_cold reads
   0.196 LSB unfaulted as before, 0.823 LSB with the cascode shorted and 0.137 LSB with the cascode typed 2 um wide
   (`signoff sim signoff/housnap.toml linearity --corner slow_cold -j 1` on commit 5bd0346 and on copies with each
   patch).

Energy probes without a DC path
   Once the power row was averaged over the conversion from busy rising to busy falling, each supply's power was
   integrated into a 1 nF probe node by a behavioural current source. The nodes had no DC path, so the power deck's
   operating point failed with a singular matrix at the first probe (`signoff sim signoff/housnap.toml power --corner
   tt`). Each probe now has 1 Tohm to ground, whose 1000 s time constant loses a part in a billion over a conversion,
   and the same command reads 330.6 uW over a 1.38 us conversion.
