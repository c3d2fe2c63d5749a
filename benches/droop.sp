Hold droop over a readout

* Keep the Sparse solver: with KLU this run stopped at 211 ns with a timestep too small on a track wire
.include ../analog/level_shifter.spice
.include array_drivers.inc

* Level held by cell 3 and the rail level beside it
.param held=0.5 other=1.3

* Supplies from a ramp
* Every source starts at 0 V, so the operating point at t = 0 is the unpowered circuit.
Vvddh vddh 0 PWL(0 0 200n {vdd})
Vvddl vddl 0 PWL(0 0 200n {vddl})
Vvss vss 0 0

* Burst phases at the logic level
* Every cell samples the other level except cell 3, whose sample the rail brackets.
Vphase0 phase0_source 0 PWL(0 0 294.5n 0 294.6n {vddl} 300n {vddl} 300.1n 0)
Vphase1 phase1_source 0 PWL(0 0 296.5n 0 296.6n {vddl} 302n {vddl} 302.1n 0)
Vphase2 phase2_source 0 PWL(0 0 298.5n 0 298.6n {vddl} 304n {vddl} 304.1n 0)
Vphase3 phase3_source 0 PWL(0 0 300.5n 0 300.6n {vddl} 306n {vddl} 306.1n 0)
Vphase4 phase4_source 0 PWL(0 0 302.5n 0 302.6n {vddl} 308n {vddl} 308.1n 0)
Vphase5 phase5_source 0 PWL(0 0 304.5n 0 304.6n {vddl} 310n {vddl} 310.1n 0)
Vphase6 phase6_source 0 PWL(0 0 306.5n 0 306.6n {vddl} 312n {vddl} 312.1n 0)
Vphase7 phase7_source 0 PWL(0 0 308.5n 0 308.6n {vddl} 314n {vddl} 314.1n 0)

* Rail through its source resistance, at the held level only while cell 3 takes it
Vrail rail_drive 0 PWL(0 0 200n {other} 305.1n {other} 305.2n {held} 307.1n {held} 307.2n {other})
Rrail rail_drive rail 20
Xrail_wire rail vss cparasitic c=100f

* Readout of the other cells as the logic sequences it
* Each slot is a bus reset of two cycles, one cycle with both off, then the select until the slot ends.
* Cells 0, 1, 2, 4, 5, 6 and 7 are read in turn, then cell 0 again, so the bus swings for 23 of the 25 us.
* The bus reset is an idle level in series with its pulses.
.param slot=2.87u read=1.326u on={slot-30.3n} edge=100p
Vvrst vrst_drive 0 PWL(0 0 200n 1.32)
Rvrst vrst_drive vrst 100
Vbus_rst_idle bus_rst_idle 0 PWL(0 0 200n {vddl} {read} {vddl} {read+edge} 0 {read+8*slot} 0 {read+8*slot+edge} {vddl})
Vbus_rst bus_rst_source bus_rst_idle PULSE(0 {vddl} {read} {edge} {edge} 20n {slot} 8)
Vsel0 sel0_source 0 PULSE(0 {vddl} {read+30n} {edge} {edge} {on} {7*slot} 2)
Vsel1 sel1_source 0 PULSE(0 {vddl} {read+slot+30n} {edge} {edge} {on} 1 1)
Vsel2 sel2_source 0 PULSE(0 {vddl} {read+2*slot+30n} {edge} {edge} {on} 1 1)
Vsel3 sel3_source 0 0
Vsel4 sel4_source 0 PULSE(0 {vddl} {read+3*slot+30n} {edge} {edge} {on} 1 1)
Vsel5 sel5_source 0 PULSE(0 {vddl} {read+4*slot+30n} {edge} {edge} {on} 1 1)
Vsel6 sel6_source 0 PULSE(0 {vddl} {read+5*slot+30n} {edge} {edge} {on} 1 1)
Vsel7 sel7_source 0 PULSE(0 {vddl} {read+6*slot+30n} {edge} {edge} {on} 1 1)

* Comparator input pair gate and its wire
Xbus_load bus vss cparasitic c=10f

* Sample array
Xarray rail bus vrst track0 track1 track2 track3 track4 track5 track6 track7
+ track_b0 track_b1 track_b2 track_b3 track_b4 track_b5 track_b6 track_b7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 bus_rst bus_rst_b vddh vss sample_array

* Save only what is measured, as a card, which outlives each reset where a save command does not
.save v(xarray.hold3) v(bus)

.control
* Hold each extreme with the rail at the other one
let drift = vector(2)
let run = 0
while run < 2
  if run = 1
    alterparam held = 1.3
    alterparam other = 0.5
    reset
  end
  tran 1n 25336n
  meas tran start_v find v(xarray.hold3) at=326n
  meas tran end_v find v(xarray.hold3) at=25326n
  meas tran bus_low min v(bus) from=1326n to=25326n
  echo "droop_run $&run held $&start_v bus_low $&bus_low"
  let drift[run] = 1e3 * abs(end_v - start_v)
  let run = run + 1
end

* Report the larger move
let low_mv = drift[0]
let high_mv = drift[1]
let worst = low_mv
if high_mv > low_mv
  let worst = high_mv
end
echo "drift_low_mv = $&low_mv"
echo "drift_high_mv = $&high_mv"
echo "drift_mv = $&worst"
.endc
.end
