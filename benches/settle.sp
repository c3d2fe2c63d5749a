Sampler settling and kick

* Solve with KLU, whose factor time stays flat at -40 C where Sparse's grew fifteenfold
.options klu
.include ../analog/level_shifter.spice
.include array_drivers.inc

* Rail move: its start, length and the levels before and after it; whether cell 5 joins
.param tstep=70n rise=100p before=1.3 after=1.3 join=1

* Supplies and levels from a ramp
* Every source starts at 0 V, so the operating point at t = 0 is the unpowered circuit. The supplies are up at
* 20 ns and the burst opens at 54.5 ns; against 50 ns and 94.5 ns the figures move by at most 0.012 mV, and each
* run takes a quarter less time (doc/failures.rst).
Vvddh vddh 0 PWL(0 0 20n {vdd})
Vvddl vddl 0 PWL(0 0 20n {vddl})
Vvss vss 0 0

* Burst phases at the logic level
* Phase k falls at 60 ns plus 2k ns after 5.5 ns high, so cell 5 joins 1.5 ns before cell 3 opens.
Vphase0 phase0_source 0 PWL(0 0 54.5n 0 54.6n {vddl} 60n {vddl} 60.1n 0)
Vphase1 phase1_source 0 PWL(0 0 56.5n 0 56.6n {vddl} 62n {vddl} 62.1n 0)
Vphase2 phase2_source 0 PWL(0 0 58.5n 0 58.6n {vddl} 64n {vddl} 64.1n 0)
Vphase3 phase3_source 0 PWL(0 0 60.5n 0 60.6n {vddl} 66n {vddl} 66.1n 0)
Vphase4 phase4_source 0 PWL(0 0 62.5n 0 62.6n {vddl} 68n {vddl} 68.1n 0)
Vphase5 phase5_source 0 PWL(0 0 64.5n 0 64.6n {vddl*join} 70n {vddl*join} 70.1n 0)
Vphase6 phase6_source 0 PWL(0 0 66.5n 0 66.6n {vddl} 72n {vddl} 72.1n 0)
Vphase7 phase7_source 0 PWL(0 0 68.5n 0 68.6n {vddl} 74n {vddl} 74.1n 0)

* Rail step or ramp through the source resistance
Vrail rail_drive 0 PWL(0 0 20n {before} {tstep} {before} {tstep+rise} {after})
Rrail rail_drive rail 20
Xrail_wire rail vss cparasitic c=100f

* Mux idle as between readouts: selects off, bus held at the reset level
Vvrst vrst_drive 0 PWL(0 0 20n 1.32)
Rvrst vrst_drive vrst 100
Vsel0 sel0_source 0 0
Vsel1 sel1_source 0 0
Vsel2 sel2_source 0 0
Vsel3 sel3_source 0 0
Vsel4 sel4_source 0 0
Vsel5 sel5_source 0 0
Vsel6 sel6_source 0 0
Vsel7 sel7_source 0 0
Vbus_rst bus_rst_source 0 PWL(0 0 20n {vddl})
* Comparator input pair gate and its wire
Xbus_load bus vss cparasitic c=10f

* Sample array
Xarray rail bus vrst track0 track1 track2 track3 track4 track5 track6 track7
+ track_b0 track_b1 track_b2 track_b3 track_b4 track_b5 track_b6 track_b7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 bus_rst bus_rst_b vddh vss sample_array

* Save only what is measured, as a card, which outlives each reset where a save command does not
.save v(xarray.hold3) v(phase3) v(vddl)

.control
* Results outlive each run's plot only in vectors made before the first run
let held = vector(6)
let ramped = vector(2)
let instant = vector(2)

* Find cell 3's sampling instant as scripts/aperture.py does: the rail slews through 1.2 V at 45 mV/ns, rising
* and then falling, and the difference of the two held values over twice the slope places the instant against
* the slew's centre. The pedestal and the joining cell's dip cancel in the difference. The slew is centred near the
* instant so that the cell's gain hardly counts, and each value is read 1.2 ns after the phase edge, as scripts/aperture.py reads it.
alterparam rise = 6n
alterparam tstep = 63.45n
alterparam before = 1.065
alterparam after = 1.335
reset
tran 10p 70n 0 20p
meas tran held_now find v(xarray.hold3) at=67.2n
let ramped[0] = held_now
meas tran vddl_level find v(vddl) at=50n
let half_logic = vddl_level / 2
meas tran phase_fall when v(phase3)=$&half_logic fall=1 td=65n
let instant[1] = phase_fall
alterparam before = 1.335
alterparam after = 1.065
reset
tran 10p 70n 0 20p
meas tran held_now find v(xarray.hold3) at=67.2n
let ramped[1] = held_now
let instant[0] = 66.45n + (ramped[0] - ramped[1]) / (2 * 45e6)
let instant[1] = instant[0] - instant[1]

* The settled sample at 1.3 V
alterparam rise = 100p
alterparam before = 1.3
alterparam after = 1.3
reset
tran 10p 90n 0 20p
meas tran held_now find v(xarray.hold3) at=86n
let held[0] = held_now

* Step 1.5 ns and 1 ns before that instant
let step_at = instant[0] - 1.5n - 50p
alterparam before = 1.1
alterparam tstep = $&step_at
reset
tran 10p 90n 0 20p
meas tran held_now find v(xarray.hold3) at=86n
let held[1] = held_now
let step_at = instant[0] - 1n - 50p
alterparam tstep = $&step_at
reset
tran 10p 90n 0 20p
meas tran held_now find v(xarray.hold3) at=86n
let held[2] = held_now

* Kick of the joining cell at 1.3 V and at 0.5 V
alterparam before = 1.3
alterparam join = 0
reset
tran 10p 90n 0 20p
meas tran held_now find v(xarray.hold3) at=86n
let held[3] = held_now
alterparam before = 0.5
alterparam after = 0.5
alterparam join = 1
reset
tran 10p 90n 0 20p
meas tran held_now find v(xarray.hold3) at=86n
let held[4] = held_now
alterparam join = 0
reset
tran 10p 90n 0 20p
meas tran held_now find v(xarray.hold3) at=86n
let held[5] = held_now

* Report each error against the settled sample
let sample_ns = instant[0] * 1e9
let aperture_ps = instant[1] * 1e12
let error = 1e3 * abs(held[1] - held[0])
let error_1ns = 1e3 * abs(held[2] - held[0])
let kick_high = 1e3 * abs(held[0] - held[3])
let kick_low = 1e3 * abs(held[4] - held[5])
let kick = kick_high
if kick_low > kick_high
  let kick = kick_low
end
echo "held values $&held"
echo "held on the rising and falling slew $&ramped"
echo "sample_time_ns = $&sample_ns"
echo "aperture_ps = $&aperture_ps"
echo "error_mv = $&error"
echo "error_1ns_mv = $&error_1ns"
echo "kick_high_mv = $&kick_high"
echo "kick_low_mv = $&kick_low"
echo "kick_mv = $&kick"
.endc
.end
