Sampler settling and kick

* Solve with KLU, whose factor time stays flat at -40 C where Sparse's grew fifteenfold
.options klu

* Step time, rail levels before and after it, and whether cell 5 joins
.param tstep=304.5n before=1.1 after=1.3 join=1

* Supplies from a ramp
Vvddh vddh 0 PWL(0 0 200n {vdd})
Vvss vss 0 0

* Burst phases through the level shifter's output impedance
* Phase k falls at 300 ns plus 2k ns after 5.5 ns high, so cell 5 joins 1.5 ns before cell 3 opens.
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
Vtrack5 track_drive5 0 PWL(0 0 304.5n 0 304.65n {vdd*join} 310n {vdd*join} 310.15n 0)
Vtrack_b5 track_b_drive5 0 PWL(0 0 200n {vdd} 304.5n {vdd} 304.65n {vdd-vdd*join} 310n {vdd-vdd*join} 310.15n {vdd})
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

* Rail step through the source resistance
Vrail rail_drive 0 PWL(0 {before} {tstep-50p} {before} {tstep+50p} {after})
Rrail rail_drive rail 20
Xrail_wire rail vss cparasitic c=100f

* Mux idle as between readouts: selects off, bus held at the reset level
Vvrst vrst_drive 0 1.32
Rvrst vrst_drive vrst 100
Vsel sel_drive 0 0
Vsel_b sel_b_drive 0 PWL(0 0 200n {vdd})
Rsel sel_drive sel 300
Rsel_b sel_b_drive sel_b 300
Vbus_rst bus_rst_drive 0 PWL(0 0 200n {vdd})
Vbus_rst_b bus_rst_b_drive 0 0
Rbus_rst bus_rst_drive bus_rst 300
Rbus_rst_b bus_rst_b_drive bus_rst_b 300
* Comparator input pair gate and its wire
Xbus_load bus vss cparasitic c=10f

* Sample array
Xarray rail bus vrst track0 track1 track2 track3 track4 track5 track6 track7
+ track_b0 track_b1 track_b2 track_b3 track_b4 track_b5 track_b6 track_b7
+ sel sel sel sel sel sel sel sel sel_b sel_b sel_b sel_b sel_b sel_b sel_b sel_b bus_rst bus_rst_b vddh vss sample_array

.control
save v(xarray.hold3)

* Run each case from power-up so every cell joins from 0 V
* Runs: step 1.5 ns and 1 ns before the sample, settled at 1.3 V with and without the join, then the same at 0.5 V
let run = 0
let held = vector(6)
while run < 6
  if run = 1
    alterparam tstep = 305n
    reset
  end
  if run = 2
    alterparam tstep = 100n
    reset
  end
  if run = 3
    alterparam join = 0
    reset
  end
  if run = 4
    alterparam join = 1
    alterparam before = 0.7
    alterparam after = 0.5
    reset
  end
  if run = 5
    alterparam join = 0
    reset
  end
  tran 10p 330n 0 20p
  linearize v(xarray.hold3)
  let held[run] = v(xarray.hold3)[(306n + 20n) / 10p]
  let run = run + 1
end

* Report each error against the settled sample
let error = 1e3 * abs(held[0] - held[2])
let error_1ns = 1e3 * abs(held[1] - held[2])
let kick_high = 1e3 * abs(held[2] - held[3])
let kick_low = 1e3 * abs(held[4] - held[5])
let kick = kick_high
if kick_low > kick_high
  let kick = kick_low
end
echo "held values $&held"
echo "error_mv = $&error"
echo "error_1ns_mv = $&error_1ns"
echo "kick_high_mv = $&kick_high"
echo "kick_low_mv = $&kick_low"
echo "kick_mv = $&kick"
.endc
.end
