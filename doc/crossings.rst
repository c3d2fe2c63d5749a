Crossings
=========

The locked corners pair slow devices with the low supply and cold, and fast devices with the high supply and heat.
The specification's ranges allow other pairings, and each block's shortest bench was run once at four of them,
outside CI. The sampler's figures are from the extracted sample array with the final circuit (pgate_low at 2 um and
the end dummies on the rail). The other blocks' figures are from their schematics, which the sampler's changes
do not touch.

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
     - 0.127
     - 0.222
     - 0.241
     - 0.140
   * -
     - settling_1ns, at most 0.5 mV (stretch)
     - 0.396
     - **0.729 missed**
     - **1.376 missed**
     - 0.263
   * -
     - joining_kick, at most 0.7 mV
     - **0.844 missed**
     - 0.421
     - **0.968 missed**
     - 0.546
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

The joining kick meets its row at the locked corners (0.60, 0.61 and 0.55 mV at tt, slow_cold and fast_hot). X1
is kept as the row joining_kick_crossing (slow_cold with VDDH 3.6 V), which stands
on the list of open items with the attempts in doc/failures.rst.

The 1 ns settling misses its stretch line where the boost is least (VDDH 3.0 V at 125 C). X2 is kept as the stretch
row settling_1ns_crossing (fast_hot with VDDH 3.0 V). X3 adds the slow passives and reads 1.38 mV in 1 ns and a
kick of 0.97 mV. No locked corner can hold X3, so it stands on the list of open items.

The sampler's figures come from ``make crossing-x1-settle`` to ``make crossing-x4-settle`` (X2 from the settle bench at
fast_hot, whose row settling_1ns_crossing runs at VDDH 3.0 V), run once on the final circuit.
