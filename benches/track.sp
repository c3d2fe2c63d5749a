Sampler tracking linearity

* KLU: with the 200 ns power-up it stopped the planted boost-plate fault at slow_cold; with the 50 ns one below it
* runs the deck and the fault at tt, slow_cold and fast_hot, in 2.5 minutes where Sparse took 7 at slow_cold
.options klu
.include ../analog/level_shifter.spice
.include array_drivers.inc

.param period=30n width=5.5n edge=100p t0=100n

* Supplies from a ramp
* Every source starts at 0 V, so the operating point at t = 0 is the unpowered circuit. The supplies are up at 50 ns
* and the first phase opens 50 ns later.
Vvddh vddh 0 PWL(0 0 50n {vdd})
Vvddl vddl 0 PWL(0 0 50n {vddl})
Vvss vss 0 0

* Track phase of cell 3 at the logic level, the other cells held
Vphase3 phase3_source 0 PWL(0 0 {t0} 0 {t0+edge} {vddl} {t0+width} {vddl} {t0+width+edge} 0 {t0+period} 0) r={t0}
Vphase0 phase0_source 0 0
Vphase1 phase1_source 0 0
Vphase2 phase2_source 0 0
Vphase4 phase4_source 0 0
Vphase5 phase5_source 0 0
Vphase6 phase6_source 0 0
Vphase7 phase7_source 0 0

* Rail staircase
* Each level moves 21 ns after a sample and is taken by the next phase, the first level twice.
Vrail rail_drive 0 PWL(0 0 50n 0.5 156.5n 0.5 156.6n 0.55 186.5n 0.55 186.6n 0.6 216.5n 0.6 216.6n 0.65 246.5n 0.65
+ 246.6n 0.7 276.5n 0.7 276.6n 0.75 306.5n 0.75 306.6n 0.8 336.5n 0.8 336.6n 0.85 366.5n 0.85 366.6n 0.9 396.5n 0.9
+ 396.6n 0.95 426.5n 0.95 426.6n 1 456.5n 1 456.6n 1.05 486.5n 1.05 486.6n 1.1 516.5n 1.1 516.6n 1.15 546.5n 1.15
+ 546.6n 1.2 576.5n 1.2 576.6n 1.25 606.5n 1.25 606.6n 1.3)
Rrail rail_drive rail 20
Xrail_wire rail vss cparasitic c=100f

* Mux idle as between readouts: selects off, bus held at the reset level
Vvrst vrst_drive 0 PWL(0 0 50n 1.32)
Rvrst vrst_drive vrst 100
Vsel0 sel0_source 0 0
Vsel1 sel1_source 0 0
Vsel2 sel2_source 0 0
Vsel3 sel3_source 0 0
Vsel4 sel4_source 0 0
Vsel5 sel5_source 0 0
Vsel6 sel6_source 0 0
Vsel7 sel7_source 0 0
Vbus_rst bus_rst_source 0 PWL(0 0 50n {vddl})
Xbus_load bus vss cparasitic c=10f

* Sample array with cell 3 tracking the staircase
Xarray rail bus vrst track0 track1 track2 track3 track4 track5 track6 track7
+ track_b0 track_b1 track_b2 track_b3 track_b4 track_b5 track_b6 track_b7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 bus_rst bus_rst_b vddh vss sample_array

* Save only what is measured, as a card, which outlives each reset where a save command does not
.save v(xarray.hold3) v(rail) v(vddh)

.control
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
  tran 10p 638n 0 100p
  linearize v(xarray.hold3) v(rail) v(vddh)
  let j = 0
  while j < 17
    let k = (100n + (j + 1) * 30n + 5.5n + 20n) / 10p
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
