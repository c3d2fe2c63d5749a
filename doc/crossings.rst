Crossings
=========

The locked corners pair slow devices with the low supply and cold, and fast devices with the high supply and heat.
The specification's ranges allow other pairings, and each block's shortest bench was run once at four of them,
outside CI, on commit 3835b84. The sampler's figures are from the extracted sample array, driven through the level
shifters from the kit's buffers, with 3 pF of rail charge. The other blocks' figures are from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Name
     - Crossing
     - How it is run
   * - X1
     - ss, -40 C, VDDH 3.6 V, VDDL 1.08 V, res and cap wcs
     - slow_cold with ``--at vdd=3.6``
   * - X2
     - ff, 125 C, VDDH 3.0 V, VDDL 1.32 V, res and cap bcs
     - fast_hot with ``--at vdd=3.0``
   * - X3
     - ff, 125 C, VDDH 3.0 V, VDDL 1.32 V, res and cap wcs
     - corner fast_wcs of benches/crossings.toml
   * - X4
     - ss, -40 C, VDDH 3.0 V, VDDL 1.08 V, res and cap bcs
     - corner slow_bcs of benches/crossings.toml

benches/crossings.toml includes signoff/housnap.toml and adds the two corners of passives against transistors,
so it reuses every bench unchanged. It is kept outside signoff/ because CI runs each configuration there whole.

Results
-------

You repeat these runs with ``make crossings``, which calls ``signoff sim`` for each crossing, three simulations at a
time, and prints signoff's row table of each run from build/crossings/. The settle bench runs apart from the other
four because its deck has no VDDL. The verdicts are signoff's, against the rows that each bench has in
signoff/housnap.toml and the locked limits. settling_1ns is a stretch row and gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 14 14 14

   * - Block (bench)
     - Row and limit
     - X1
     - X2
     - X3
     - X4
   * - Sampler (settle)
     - settling, at most 1 mV
     - 0.059
     - 0.179
     - 0.207
     - 0.105
   * -
     - settling_1ns, at most 0.5 mV (stretch)
     - 0.459
     - **0.723 missed**
     - **1.274 missed**
     - 0.283
   * -
     - joining_kick, at most 0.7 mV
     - 0.541
     - 0.203
     - 0.548
     - 0.345
   * - Readout mux (mux)
     - mux_supply_shift, within 1 mV
     - 0.196
     - 0.509
     - 0.414
     - 0.252
   * - Ramp (ramp)
     - ramp_linearity, at most 0.5 mV
     - 0.091
     - 0.172
     - 0.149
     - 0.094
   * - Comparator (comparator)
     - comparator_recovery, at most 20 ns
     - 4.94
     - 5.24
     - 5.44
     - 4.92
   * - Level shifter (shifter)
     - shifter_crossing, at most 1 ns
     - 0.927
     - 0.796
     - 0.852
     - 0.936

Every block works at every crossing. The level shifters switch with full swing everywhere, and the mux bus stays
between 18 and 21 fF. The shifter is slowest with the weak pull-down of ss and -40 C, 0.936 ns at X4 against its
1 ns row, since out_b's rise now follows out's fall (Joining cell slowed by the level shifter's overlap, in
doc/failures.rst).

The joining kick meets its row at every crossing. It is largest at X1 and X3, 0.541 and 0.548 mV. X1 is kept as the
row joining_kick_crossing (slow_cold with VDDH 3.6 V), and the attempts that brought it under 0.7 mV are in
doc/failures.rst.

The 1 ns settling misses its stretch line where the boost is least (VDDH 3.0 V at 125 C). X2 is kept as the stretch
row settling_1ns_crossing (fast_hot with VDDH 3.0 V). X3 adds the slow passives and reads 1.274 mV in 1 ns; a stretch
line gates nothing, and the 1.5 ns settling row holds there with 0.21 mV.

The sampler's figures at X3 and X4 come from ``make crossing-x3-settle`` and ``make crossing-x4-settle`` on commit
4ccbfed, and those at X1 and X2 from the rows joining_kick_crossing and settling_1ns_crossing, with the settle bench
at slow_cold and fast_hot, in the CI run of commit ed3808e, whose settle deck powers up in 20 ns where that of
commit 4ccbfed took 50 ns. The other blocks' figures come from
``make crossing-x1-blocks`` to ``make crossing-x4-blocks`` on commit db34953. Of their decks, later commits change
only the ramp bench, where a ramp with no floor no longer voids the run.
