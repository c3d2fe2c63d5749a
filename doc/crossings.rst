Crossings
=========

The locked corners pair slow devices with the low supply and cold, and fast devices with the high supply and heat.
The specification's ranges allow other pairings, and each block's shortest bench was run once at four of them,
outside CI. Figures are from the schematic, with the bootstrap switch's pgate_low at 1.5 um.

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
     - 0.187
     - 0.303
     - 0.243
     - 0.231
   * -
     - settling_1ns, at most 0.5 mV (stretch)
     - 0.249
     - **0.531 missed**
     - **0.801 missed**
     - 0.261
   * -
     - joining_kick, at most 0.7 mV
     - **1.371 missed**
     - 0.541
     - 0.663
     - **0.893 missed**
   * - Readout mux (mux)
     - mux_supply_shift, within 1 mV
     - 0.096
     - 0.444
     - 0.359
     - 0.125
   * - Ramp (ramp)
     - ramp_linearity, at most 0.5 mV
     - 0.091
     - 0.172
     - 0.149
     - 0.094
   * - Comparator (comparator)
     - comparator_recovery, at most 90 ns
     - 4.94
     - 5.24
     - 5.44
     - 4.92
   * - Level shifter (shifter)
     - shifter_crossing, at most 1 ns
     - 0.655
     - 0.508
     - 0.534
     - 0.646

Every block works at every crossing. The level shifters switch with full swing everywhere, and the mux bus stays
between 23 and 26 fF.

The joining kick is the sampler's open row at the locked corners too (0.90 mV at tt, 0.96 mV at slow_cold), and X1
is its worst case. X1 is kept as the row joining_kick_crossing (slow_cold with VDDH 3.6 V), which stands on the
pending list with the kick. X4 reads 0.89 mV, close to the locked corners.

The 1 ns settling misses its stretch line where the boost is least (VDDH 3.0 V at 125 C). X2 is kept as the stretch
row settling_1ns_crossing (fast_hot with VDDH 3.0 V). With pgate_low at 3 um the settle bench read 0.463 mV there,
and the narrower device that keeps the gate oxide within 3.96 V costs about 0.07 mV. X3 adds the slow passives and reads
0.80 mV. No locked corner can hold X3, so it stands on the list of open items.
