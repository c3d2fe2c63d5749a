Hold droop over a readout

* Keep the Sparse solver: with KLU this run stopped at 211 ns with a timestep too small on a track wire

* Level held by cell 3 and the rail level beside it
.param held=0.5 other=1.3

* Supplies from a ramp
Vvddh vddh 0 PWL(0 0 200n {vdd})
Vvss vss 0 0

* Burst phases through the level shifter's output impedance
* Every cell samples the other level except cell 3, whose sample the rail brackets.
Vtrack0 track_drive0 0 PWL(0 0 294.5n 0 294.65n {vdd} 300n {vdd} 300.15n 0)
Vtrack_b0 track_b_drive0 0 PWL(0 0 200n {vdd} 294.5n {vdd} 294.65n 0 300n 0 300.15n {vdd})
Vtrack1 track_drive1 0 PWL(0 0 296.5n 0 296.65n {vdd} 302n {vdd} 302.15n 0)
Vtrack_b1 track_b_drive1 0 PWL(0 0 200n {vdd} 296.5n {vdd} 296.65n 0 302n 0 302.15n {vdd})
Vtrack2 track_drive2 0 PWL(0 0 298.5n 0 298.65n {vdd} 304n {vdd} 304.15n 0)
Vtrack_b2 track_b_drive2 0 PWL(0 0 200n {vdd} 298.5n {vdd} 298.65n 0 304n 0 304.15n {vdd})
Vtrack3 track_drive3 0 PWL(0 0 300.5n 0 300.65n {vdd} 306n {vdd} 306.15n 0)
Vtrack_b3 track_b_drive3 0 PWL(0 0 200n {vdd} 300.5n {vdd} 300.65n 0 306n 0 306.15n {vdd})
Vtrack4 track_drive4 0 PWL(0 0 302.5n 0 302.65n {vdd} 308n {vdd} 308.15n 0)
Vtrack_b4 track_b_drive4 0 PWL(0 0 200n {vdd} 302.5n {vdd} 302.65n 0 308n 0 308.15n {vdd})
Vtrack5 track_drive5 0 PWL(0 0 304.5n 0 304.65n {vdd} 310n {vdd} 310.15n 0)
Vtrack_b5 track_b_drive5 0 PWL(0 0 200n {vdd} 304.5n {vdd} 304.65n 0 310n 0 310.15n {vdd})
Vtrack6 track_drive6 0 PWL(0 0 306.5n 0 306.65n {vdd} 312n {vdd} 312.15n 0)
Vtrack_b6 track_b_drive6 0 PWL(0 0 200n {vdd} 306.5n {vdd} 306.65n 0 312n 0 312.15n {vdd})
Vtrack7 track_drive7 0 PWL(0 0 308.5n 0 308.65n {vdd} 314n {vdd} 314.15n 0)
Vtrack_b7 track_b_drive7 0 PWL(0 0 200n {vdd} 308.5n {vdd} 308.65n 0 314n 0 314.15n {vdd})
Rtrack0 track_drive0 track0 300
Rtrack_b0 track_b_drive0 track_b0 300
Rtrack1 track_drive1 track1 300
Rtrack_b1 track_b_drive1 track_b1 300
Rtrack2 track_drive2 track2 300
Rtrack_b2 track_b_drive2 track_b2 300
Rtrack3 track_drive3 track3 300
Rtrack_b3 track_b_drive3 track_b3 300
Rtrack4 track_drive4 track4 300
Rtrack_b4 track_b_drive4 track_b4 300
Rtrack5 track_drive5 track5 300
Rtrack_b5 track_b_drive5 track_b5 300
Rtrack6 track_drive6 track6 300
Rtrack_b6 track_b_drive6 track_b6 300
Rtrack7 track_drive7 track7 300
Rtrack_b7 track_b_drive7 track_b7 300

* Rail through its source resistance, at the held level only while cell 3 takes it
Vrail rail_drive 0 PWL(0 {other} 305.1n {other} 305.2n {held} 307.1n {held} 307.2n {other})
Rrail rail_drive rail 20
Xrail_wire rail vss cparasitic c=100f

* Readout of the other cells as the logic sequences it
* Each slot is a bus reset of two cycles, one cycle with both off, then the select until the slot ends.
* Cells 0, 1, 2, 4, 5, 6 and 7 are read in turn, then cell 0 again, so the bus swings for 23 of the 25 us.
* Each complement is an idle level in series with the opposite pulse.
.param slot=2.87u read=1.326u on={slot-30.3n} edge=150p
Vvrst vrst_drive 0 1.32
Rvrst vrst_drive vrst 100
Vbus_rst_idle bus_rst_idle 0 PWL(0 0 200n {vdd} {read} {vdd} {read+edge} 0 {read+8*slot} 0 {read+8*slot+edge} {vdd})
Vbus_rst bus_rst_drive bus_rst_idle PULSE(0 {vdd} {read} {edge} {edge} 20n {slot} 8)
Vbus_rst_b_idle bus_rst_b_idle 0 PWL(0 0 {read} 0 {read+edge} {vdd} {read+8*slot} {vdd} {read+8*slot+edge} 0)
Vbus_rst_b bus_rst_b_drive bus_rst_b_idle PULSE(0 {-vdd} {read} {edge} {edge} 20n {slot} 8)
Rbus_rst bus_rst_drive bus_rst 300
Rbus_rst_b bus_rst_b_drive bus_rst_b 300
Vsel0 sel_drive0 0 PULSE(0 {vdd} {read+30n} {edge} {edge} {on} {7*slot} 2)
Vsel_b_idle0 sel_b_idle0 0 PWL(0 0 200n {vdd})
Vsel_b0 sel_b_drive0 sel_b_idle0 PULSE(0 {-vdd} {read+30n} {edge} {edge} {on} {7*slot} 2)
Vsel1 sel_drive1 0 PULSE(0 {vdd} {read+slot+30n} {edge} {edge} {on} 1 1)
Vsel_b_idle1 sel_b_idle1 0 PWL(0 0 200n {vdd})
Vsel_b1 sel_b_drive1 sel_b_idle1 PULSE(0 {-vdd} {read+slot+30n} {edge} {edge} {on} 1 1)
Vsel2 sel_drive2 0 PULSE(0 {vdd} {read+2*slot+30n} {edge} {edge} {on} 1 1)
Vsel_b_idle2 sel_b_idle2 0 PWL(0 0 200n {vdd})
Vsel_b2 sel_b_drive2 sel_b_idle2 PULSE(0 {-vdd} {read+2*slot+30n} {edge} {edge} {on} 1 1)
Vsel3 sel_drive3 0 0
Vsel_b3 sel_b_drive3 0 PWL(0 0 200n {vdd})
Vsel4 sel_drive4 0 PULSE(0 {vdd} {read+3*slot+30n} {edge} {edge} {on} 1 1)
Vsel_b_idle4 sel_b_idle4 0 PWL(0 0 200n {vdd})
Vsel_b4 sel_b_drive4 sel_b_idle4 PULSE(0 {-vdd} {read+3*slot+30n} {edge} {edge} {on} 1 1)
Vsel5 sel_drive5 0 PULSE(0 {vdd} {read+4*slot+30n} {edge} {edge} {on} 1 1)
Vsel_b_idle5 sel_b_idle5 0 PWL(0 0 200n {vdd})
Vsel_b5 sel_b_drive5 sel_b_idle5 PULSE(0 {-vdd} {read+4*slot+30n} {edge} {edge} {on} 1 1)
Vsel6 sel_drive6 0 PULSE(0 {vdd} {read+5*slot+30n} {edge} {edge} {on} 1 1)
Vsel_b_idle6 sel_b_idle6 0 PWL(0 0 200n {vdd})
Vsel_b6 sel_b_drive6 sel_b_idle6 PULSE(0 {-vdd} {read+5*slot+30n} {edge} {edge} {on} 1 1)
Vsel7 sel_drive7 0 PULSE(0 {vdd} {read+6*slot+30n} {edge} {edge} {on} 1 1)
Vsel_b_idle7 sel_b_idle7 0 PWL(0 0 200n {vdd})
Vsel_b7 sel_b_drive7 sel_b_idle7 PULSE(0 {-vdd} {read+6*slot+30n} {edge} {edge} {on} 1 1)
Rsel0 sel_drive0 sel0 300
Rsel_b0 sel_b_drive0 sel_b0 300
Rsel1 sel_drive1 sel1 300
Rsel_b1 sel_b_drive1 sel_b1 300
Rsel2 sel_drive2 sel2 300
Rsel_b2 sel_b_drive2 sel_b2 300
Rsel3 sel_drive3 sel3 300
Rsel_b3 sel_b_drive3 sel_b3 300
Rsel4 sel_drive4 sel4 300
Rsel_b4 sel_b_drive4 sel_b4 300
Rsel5 sel_drive5 sel5 300
Rsel_b5 sel_b_drive5 sel_b5 300
Rsel6 sel_drive6 sel6 300
Rsel_b6 sel_b_drive6 sel_b6 300
Rsel7 sel_drive7 sel7 300
Rsel_b7 sel_b_drive7 sel_b7 300

* Comparator input pair gate and its wire
Xbus_load bus vss cparasitic c=10f

* Sample array
Xarray rail bus vrst track0 track1 track2 track3 track4 track5 track6 track7
+ track_b0 track_b1 track_b2 track_b3 track_b4 track_b5 track_b6 track_b7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 bus_rst bus_rst_b vddh vss sample_array

.control
save v(xarray.hold3) v(bus)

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
