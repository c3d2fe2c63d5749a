Sampler tracking linearity

* Keep the Sparse solver: with KLU the planted boost-plate fault stopped this run at slow_cold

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

* Other cells held, mux idle as between readouts
Vidle idle_drive 0 0
Vidle_b idle_b_drive 0 PWL(0 0 200n {vdd})
Ridle idle_drive idle 300
Ridle_b idle_b_drive idle_b 300
Vvrst vrst_drive 0 1.32
Rvrst vrst_drive vrst 100
Xbus_load bus vss cparasitic c=10f

* Sample array with cell 3 tracking the staircase
Xarray rail bus vrst idle idle idle track idle idle idle idle idle_b idle_b idle_b track_b idle_b idle_b idle_b idle_b
+ idle idle idle idle idle idle idle idle idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle vddh vss sample_array

.control
save v(xarray.hold3) v(rail) v(vddh)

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
  tran 10p 838n 0 100p
  linearize v(xarray.hold3) v(rail) v(vddh)
  let j = 0
  while j < 17
    let k = (300n + (j + 1) * 30n + 5.5n + 20n) / 10p
    let supplyv = v(vddh)[k]
    let railv = v(rail)[k]
    let holdv = v(xarray.hold3)[k]
    echo "track_sample $&run $&supplyv $&railv $&holdv"
    let j = j + 1
  end
  let run = run + 1
end
.endc
.end
