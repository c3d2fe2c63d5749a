Error budget
============

The whole-circuit row allows 2 LSB (6.25 mV) between the corrected code of the checked cell and its input, after
two-point correction from the lowest and highest cells of the same capture. Each term below is in millivolts referred
to the rail after that correction. Measured figures come from schematic runs at tt (27 C, VDDH 3.3 V) with
``signoff sim signoff/housnap.toml BENCH --corner tt``, transistors throughout and no layout. Mismatch has been
simulated only in the whole capture, not term by term.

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
     - 0.25
     - settle, error_mv: a 200 mV step 1.5 ns before the track edge. The capture's steps are 109 mV, so about 0.14.
   * - Kick of a joining cell
     - 0.05
     - 0.90
     - settle, kick_mv: the next cell joins from 0 V 1.5 ns before the sample. Over its line, and listed as the
       project's row joining_kick (0.7 mV of room in the total).
   * - Sampler charge injection, nonlinear part
     - 0.4
     - 0.58
     - track, nonlinearity_mv: departure of the held value from its best-fit line over 0.5 to 1.3 V. It holds every
       nonlinear sampler term, so it overlaps the settling line.
   * - Droop after interpolation
     - 0.2
     - 0.06
     - droop, drift_mv over 25 us (0.018 mV at fast_hot). The mux bench adds a bus drift of 0.001 mV at tt and
       0.56 mV at fast_hot over one conversion.
   * - Cell-to-cell mismatch
     - 0.2
     - not run
     - Comes with the mismatch run of the capture.
   * - Bus charge sharing, nonlinear part
     - 0.2
     - 0.03
     - mux, sharing_nonlinearity_mv at three hold levels.
   * - Comparator delay change over the range
     - 0.2
     - 0.05
     - comparator, delay_change_ns = 0.16 ns at a ramp of 0.293 mV/ns, divided by the bus gain of 0.963.
   * - Ramp nonlinearity after endpoint correction
     - 0.5
     - 0.13
     - ramp, inl_mv = 0.122 mV at the ramp, divided by the bus gain.
   * - Noise, 3 sigma
     - 0.6
     - 0.70
     - Estimates from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient:
       kT/C 64 uV (noise_hold, within 0.1 % of kT/C), ramp sink 127 uV over a 2.56 us window and comparator 125 uV
       input-referred (noise_ramp). The three conversions weight each term by 1.23, which gives 233 uV rms.
   * - Total
     - 5.6
     - 5.9 with 0.2 for mismatch
     - Against 6.25 mV. The settling, kick, charge injection and noise terms are over their lines.

The capture bench itself, with all of these at once, reads the checked cell within 0.57 LSB at tt, 0.42 LSB at
slow_cold and 0.14 LSB at fast_hot (capture, error_lsb). At tt the held value of cell 3 lies 0.39 mV off the line
through cells 0 and 7, as with the earlier 3 um pgate_low (0.40 mV, which read 0.14 LSB), so the change of code error
is quantization. It reads within 0.57 LSB over five fixed-seed mismatch samples
at tt. The readout bench converts all eight cells at tt, and the worst of the six middle cells is 0.71 LSB.

Supply
------

The supply row allows 2 LSB of code shift from 3.0 to 3.6 V with the correction taken at 3.3 V. Quantization of the
fixed input can use 1 LSB, so the analog shift must stay under 3 mV.

.. list-table::
   :header-rows: 1
   :widths: 28 10 12 50

   * - Term
     - Budget
     - Measured
     - Bench and how the figure is read
   * - Pedestal with the dummy
     - 1.0
     - 1.05
     - supply, held_shift_3v0_mv and held_shift_3v6_mv of cell 3 at -40, 27 and 125 C, the largest (3.0 V at
       125 C; 0.37 mV at 27 C). The track bench's
       pedestal_slope_mv_per_v is -2.23 mV/V at 1.3 V and +2.06 mV/V at 0.5 V, over the 1.7 mV/V planned, but the
       checked cell sits near the middle where the slope is small.
   * - Select, bus-reset and ramp-reset gate charge
     - 1.0
     - 0.24
     - mux, vddh_shift_mv at the bus (0.44 at fast_hot). The ramp reset is inside the ramp bench, not split out.
   * - Comparator
     - 0.5
     - 0.02
     - comparator bench at VDDH 3.0 and 3.6 V: the delay moves 0.08 ns.
   * - Rest
     - 0.3
     - not split
     - What the supply bench's code shift holds beyond the terms above.

The supply bench reads the same code for cell 3 at 3.0, 3.3 and 3.6 V at -40 and 27 C, and one code more at 3.6 V
and 125 C (shift_lsb = 1.01).
