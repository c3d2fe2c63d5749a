Error budget
============

The whole-circuit row allows 2 LSB (6.25 mV) between the corrected code of the checked cell and its input, after
two-point correction from the lowest and highest cells of the same capture. Each term below is in millivolts referred
to the rail after that correction. The measured figures are from the benches at tt (27 C, VDDH 3.3 V) in the CI run
of commit ed3808e on a clean clone, with the sample array extracted from its layout and the converter blocks as
schematics, unless the line says otherwise.

Whole circuit
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 12 50

   * - Term
     - Budget
     - Measured
     - Bench and how the figure is read
   * - Quantization
     - 3.13
     - 3.13
     - By construction, half an LSB on the checked cell and on each interpolated correction point.
   * - Settling residue
     - 0.1
     - 0.07
     - settle, error_mv = 0.136 mV for a step of the rail's source from 1.1 to 1.3 V 1.5 ns before cell 3's
       sampling instant found against that source, through the real level shifters. The capture's steps are
       109 mV, which scales it by 0.55.
   * - Kick of a joining cell
     - 0.5
     - 0.36
     - settle, kick_mv: the larger of kick_high_mv (0.149 at 1.3 V) and kick_low_mv (0.364 at
       0.5 V). Most of it is the opening switch's charge split, which changes with the number of cells tracking
       beside it; 3 pF of rail charge beside the array holds it down. The project's row joining_kick holds it to
       0.7 mV at every corner, and joining_kick_crossing at slow_cold with VDDH 3.6 V.
   * - Coupling into held nodes
     - 0.2
     - 0.09
     - ``make coupling`` on the extracted array (commit 3835b84). No hold node couples to another cell's track,
       track_b, select, boost plates or bias; each sees 9.6 aF to the previous cell's gate, which moves while the
       node still tracks. Cell 3's hold node sees 3476 aF to its two neighbours' hold nodes, about 1.7 fF each, a
       share of 0.17 % of its 1.019 pF. Only the later neighbour moves after cell 3 holds, by one capture step
       (109 mV) while it still tracks, so each of cells 0 to 6 moves by about 0.19 mV and cell 7 not at all: after
       the two-point correction through cells 0 and 7, 3/7 of it, 0.08 mV, stays on cell 3 for equal steps. Each
       hold node also sees 1562 aF to the rail, which moves every held value by one share of the rail's later swing;
       the correction removes it as gain and offset, and rail_residue_mv is 0.014. The script's coupling_residue_mv
       (0.80) assumes a later hold node swings 1.3 V after cell 3 holds, which no capture does, since each cell joins
       the rail before its neighbour opens.
   * - Sampler charge injection, nonlinear part
     - 0.4
     - 0.37
     - track, nonlinearity_mv (0.86 mV at fast_hot). It holds every nonlinear sampler term, so it overlaps the
       settling line.
   * - Droop after interpolation
     - 0.2
     - 0.08
     - droop, drift_mv = 0.36 mV over 25 us at fast_hot while the other cells are read. The capture converts its
       three cells within 5.7 us, so at most 0.08 mV of it reaches a code.
   * - Cell-to-cell mismatch
     - 0.2
     - 0.15
     - mismatch, residue_mv, worst of five fixed-seed samples: cell 3 against the line through cells 0 and 7, all
       taking one 0.9 V level in turn. The project's row cell_mismatch holds it to this line. Over twenty fixed
       seeds (``make mismatch-seeds`` on commit 3835b84) the worst sample reads 0.52 mV, one of twenty over the
       line, which stands on the list of open items.
   * - Bus charge sharing, nonlinear part
     - 0.2
     - 0.03
     - mux, sharing_nonlinearity_mv at three hold levels (schematic mux bench).
   * - Comparator delay change over the range
     - 0.2
     - 0.05
     - comparator, delay_change_ns = 0.17 ns at a ramp of 0.293 mV/ns, divided by the bus gain of 0.95.
   * - Ramp nonlinearity after endpoint correction
     - 0.5
     - 0.13
     - ramp, inl_mv = 0.12 mV at the ramp, divided by the bus gain.
   * - Noise, 3 sigma
     - 0.6
     - 0.70
     - Estimates from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient.
       kT/C is 64 uV (noise_hold, within 0.2 % of kT/C). The ramp sink gives 127 uV over a 2.56 us window and the
       comparator 125 uV input-referred (noise_ramp, ramp_noise_uv and comparator_noise_uv, from
       ``signoff sim signoff/housnap.toml noise_ramp --corner tt``, which no row runs in CI). The three conversions
       weight each term by 1.23, which gives 233 uV rms.
   * - Total
     - 6.23
     - 5.16
     - Against 6.25 mV. The noise line is over its share, and the kick, coupling, droop, bus, comparator and ramp
       lines are well under theirs.

The capture bench itself, with all of these at once and the trims found at 27 C, reads the checked cell within
0.43 LSB at tt, 0.00 LSB at slow_cold and 0.72 LSB at fast_hot (capture, error_lsb), and within 0.57 LSB over five
fixed-seed mismatch samples at tt. Most of each figure is quantization of the three codes. The readout bench converts
all eight cells at tt, and the worst of the six middle cells is 0.57 LSB.

Supply
------

The supply row allows 2 LSB of code shift from 3.0 to 3.6 V with the correction taken at 3.3 V. Quantization of the
fixed input can use 1 LSB, so the analog shift must stay under 3 mV. The figures are from the supply bench in the CI
run that the README's results come from (extracted sample array).

.. list-table::
   :header-rows: 1
   :widths: 28 10 12 50

   * - Term
     - Budget
     - Measured
     - Bench and how the figure is read
   * - Pedestal with the dummy
     - 1.0
     - 0.71
     - supply, held_shift_3v0_mv and held_shift_3v6_mv of cell 3, the largest: -0.59 and +0.71 mV at 125 C,
       -0.46 and +0.59 mV at 27 C, -0.47 and +0.69 mV at -40 C. The track bench's pedestal_slope_mv_per_v is
       2.95 mV/V at tt, over the 1.7 mV/V planned.
   * - Select, bus-reset and ramp-reset gate charge
     - 1.0
     - 0.49
     - mux, vddh_shift_mv at the bus from 3.0 to 3.6 V (0.31, 0.20 and 0.51 mV at tt, slow_cold and fast_hot),
       plus ramp, ramp_shift_mv, the ramp's level a fixed time after release at 3.6 V less that at 3.0 V (0.19,
       0.30 and 0.11 mV), which holds the ramp reset's gate charge and the ramp current's supply term. The two add
       to 0.49, 0.50 and 0.61 mV.
   * - Comparator
     - 0.5
     - 0.02
     - comparator, comparator_trip_shift_mv, the larger move of the trip level from 3.0 to 3.6 V, with the bus at
       0.5 and 1.3 V (0.023, 0.022 and 0.016 mV at tt, slow_cold and fast_hot). It is booked whole, though the
       correction at 3.3 V leaves about half of it at either end.
   * - Rest
     - 0.3
     - not split
     - What the supply bench's code shift holds beyond the terms above.

The supply bench reads the same code for cell 3 at 3.0, 3.3 and 3.6 V at -40, 27 and 125 C (shift_lsb = 0). Every
line is within its share, and the booked shift, about 1.1 mV at tt, stays under the 3 mV that the row leaves.
