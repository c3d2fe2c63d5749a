Sampler tracking linearity
.include ../analog/bootstrap_switch.spice
.include ../analog/hold_cell.spice

.param period=30n width=5.5n edge=200p t0=300n

* Supplies from a ramp
Vvddh vddh 0 PWL(0 0 200n {vdd})
Vvss vss 0 0

* Track phases through the level shifter's output impedance
Vtrack track_drive 0 PWL(0 0 {t0} 0 {t0+edge} {vdd} {t0+width} {vdd} {t0+width+edge} 0 {t0+period} 0) r={t0}
Vtrack_b track_b_drive 0 PWL(0 0 200n {vdd} {t0} {vdd} {t0+edge} 0 {t0+width} 0 {t0+width+edge} {vdd} {t0+period} {vdd}) r={t0}
Rtrack track_drive track 300
Rtrack_b track_b_drive track_b 300

* Rail staircase
* Each level moves 21 ns after a sample and is taken by the next phase, the first level twice.
Vrail rail_drive 0 PWL(0n 0.5 356.5n 0.5 356.6n 0.55 386.5n 0.55 386.6n 0.6 416.5n 0.6 416.6n 0.65 446.5n 0.65
+ 446.6n 0.7 476.5n 0.7 476.6n 0.75 506.5n 0.75 506.6n 0.8 536.5n 0.8 536.6n 0.85 566.5n 0.85
+ 566.6n 0.9 596.5n 0.9 596.6n 0.95 626.5n 0.95 626.6n 1 656.5n 1 656.6n 1.05 686.5n 1.05
+ 686.6n 1.1 716.5n 1.1 716.6n 1.15 746.5n 1.15 746.6n 1.2 776.5n 1.2 776.6n 1.25 806.5n 1.25
+ 806.6n 1.3)
Rrail rail_drive rail 20
Xrail_wire rail vss cparasitic c=100f

* Cell with its readout load
Xcell rail hold track track_b vddh vss hold_cell
Xmux_load hold vss cparasitic c=5f

.control
save v(hold) v(rail) v(vddh)

* Sample the staircase at the corner supply, then at both supply ends
let run = 0
while run < 3
  if run = 1
    alterparam vdd = 3.0
    reset
  end
  if run = 2
    alterparam vdd = 3.6
    reset
  end
  tran 10p 838n
  linearize v(hold) v(rail) v(vddh)
  let j = 0
  while j < 17
    let k = (300n + (j + 1) * 30n + 5.5n + 20n) / 10p
    let supplyv = v(vddh)[k]
    let railv = v(rail)[k]
    let holdv = v(hold)[k]
    echo "track_sample $&run $&supplyv $&railv $&holdv"
    let j = j + 1
  end
  let run = run + 1
end
.endc
.end
