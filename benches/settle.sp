Sampler settling and kick
.include ../analog/bootstrap_switch.spice
.include ../analog/hold_cell.spice
.include ../analog/hold_bank.spice

* Step time and whether cell 5 joins
.param tstep=304.5n join=1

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
Vrail rail_drive 0 PWL(0 1.1 {tstep-50p} 1.1 {tstep+50p} 1.3)
Rrail rail_drive rail 20
Xrail_wire rail vss cparasitic c=100f

* Bank with its readout loads
Xbank rail hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7
+ track0 track1 track2 track3 track4 track5 track6 track7
+ track_b0 track_b1 track_b2 track_b3 track_b4 track_b5 track_b6 track_b7 vddh vss hold_bank
Xmux_load0 hold0 vss cparasitic c=5f
Xmux_load1 hold1 vss cparasitic c=5f
Xmux_load2 hold2 vss cparasitic c=5f
Xmux_load3 hold3 vss cparasitic c=5f
Xmux_load4 hold4 vss cparasitic c=5f
Xmux_load5 hold5 vss cparasitic c=5f
Xmux_load6 hold6 vss cparasitic c=5f
Xmux_load7 hold7 vss cparasitic c=5f

.control
save v(hold3)

* Run each case from power-up so every cell joins from 0 V
let run = 0
let held = vector(4)
while run < 4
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
  tran 10p 330n
  linearize v(hold3)
  let held[run] = v(hold3)[(306n + 20n) / 10p]
  let run = run + 1
end

* Report each error against the settled sample
let error = 1e3 * abs(held[0] - held[2])
let error_1ns = 1e3 * abs(held[1] - held[2])
let kick = 1e3 * abs(held[2] - held[3])
echo "held values $&held"
echo "error_mv = $&error"
echo "error_1ns_mv = $&error_1ns"
echo "kick_mv = $&kick"
.endc
.end
