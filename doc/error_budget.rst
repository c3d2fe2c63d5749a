Error budget
============

The whole-circuit row allows 2 LSB (6.25 mV) between the corrected code of the checked cell and its input, after
two-point correction from the lowest and highest cells of the same capture. Each term below is in millivolts referred
to the rail after that correction. The measured figures are from runs at tt (27 C, VDDH 3.3 V) of
``signoff sim signoff/housnap.toml BENCH --corner tt``, with the sample array extracted from its layout and the
converter blocks as schematics, unless the line says otherwise.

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
     - 0.09
     - settle, error_mv = 0.17 mV for a 200 mV step 1.5 ns before the track edge. The capture's steps are 109 mV.
   * - Kick of a joining cell
     - 0.5
     - 0.60
     - settle, kick_mv: the larger of kick_high_mv (0.27 at 1.3 V) and kick_low_mv (0.60 at 0.5 V). Most of it is
       the opening switch's charge split, which changes with the number of cells tracking beside it. The project's
       row joining_kick holds it to 0.7 mV.
   * - Coupling into held nodes
     - 0.2
     - 0.00
     - ``make coupling`` on the extracted array: no hold node couples to a later cell's track, track_b, select,
       boosted gate or boost capacitor, so coupling_residue_mv is 0. Each hold node sees 9.6 aF to the previous
       cell's gate, which moves while the node still tracks. Each also sees about 1.6 fF to the rail, which moves
       every held value by the same share of the rail's later swing (0.16 %), a gain and offset that the correction
       removes as long as the rail stays put during the readout.
   * - Sampler charge injection, nonlinear part
     - 0.4
     - 0.39
     - track, nonlinearity_mv (0.84 mV at fast_hot). It holds every nonlinear sampler term, so it overlaps the
       settling line.
   * - Droop after interpolation
     - 0.2
     - 0.08
     - droop, drift_mv = 0.36 mV over 25 us at fast_hot while the other cells are read. The capture converts its
       three cells within 5.7 us, so at most 0.08 mV of it reaches a code.
   * - Cell-to-cell mismatch
     - 0.2
     - 0.26
     - mismatch, residue_mv, worst of five fixed-seed samples: cell 3 against the line through cells 0 and 7, all
       taking one 0.9 V level in turn. The project's row cell_mismatch holds it to this line and stands on the
       list of open items.
   * - Bus charge sharing, nonlinear part
     - 0.2
     - 0.03
     - mux, sharing_nonlinearity_mv at three hold levels (schematic mux bench).
   * - Comparator delay change over the range
     - 0.2
     - 0.05
     - comparator, delay_change_ns = 0.16 ns at a ramp of 0.293 mV/ns, divided by the bus gain of 0.95.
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
     - 5.46
     - Against 6.25 mV. The kick, mismatch and noise lines are over their shares and the coupling, droop, bus,
       comparator and ramp lines well under.

The capture bench itself, with all of these at once and the trims found at 27 C, reads the checked cell within
0.14 LSB at tt, 0.99 LSB at slow_cold and 0.29 LSB at fast_hot (capture, error_lsb), and within 0.57 LSB over five
fixed-seed mismatch samples at tt. Most of each figure is quantization of the three codes. The readout bench converts
all eight cells at tt, and the worst of the six middle cells is 0.71 LSB.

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
     - 1.45
     - supply, held_shift_3v0_mv and held_shift_3v6_mv of cell 3, the largest: -1.45 and +1.12 mV at 125 C,
       -0.72 and +0.69 mV at 27 C, -0.48 and +0.56 mV at -40 C. The track bench's pedestal_slope_mv_per_v is
       2.3 mV/V at tt, over the 1.7 mV/V planned.
   * - Select, bus-reset and ramp-reset gate charge
     - 1.0
     - 0.26
     - mux, vddh_shift_mv at the bus (0.47 at fast_hot). The ramp reset is inside the ramp bench, not split out.
   * - Comparator
     - 0.5
     - 0.02
     - comparator bench at VDDH 3.0 and 3.6 V: the delay moves 0.08 ns.
   * - Rest
     - 0.3
     - not split
     - What the supply bench's code shift holds beyond the terms above.

The supply bench reads the same code for cell 3 at 3.0, 3.3 and 3.6 V at -40, 27 and 125 C (shift_lsb = 0). The
pedestal line is over its share at 125 C, and the total analog shift stays under the 3 mV that the row leaves.
