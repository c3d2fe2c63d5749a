Cell-to-cell spread of the held value

* Solve with KLU, whose factor time stays flat at -40 C where Sparse's grew fifteenfold
.options klu
.include ../analog/level_shifter.spice
.include array_drivers.inc

* Supplies from a ramp
* Every source starts at 0 V, so the operating point at t = 0 is the unpowered circuit.
Vvddh vddh 0 PWL(0 0 200n {vdd})
Vvddl vddl 0 PWL(0 0 200n {vddl})
Vvss vss 0 0

* Track phases at the logic level
* All eight cells first take the rail at once, as a previous capture leaves them. In a burst each cell's
* neighbours are already tracking when it opens, so no neighbour's hold node swings after a sample; from 0 V here
* a neighbour's first swing would add its 1.8 fF of hold-to-hold coupling to every cell but the last.
* Then the cells take turns 20 ns apart, so each opens with the same load on the rail.
.param level=0.9 edge=100p
Vphase0 phase0_source 0 PWL(0 0 250n 0 {250n+edge} {vddl} 255.5n {vddl} {255.5n+edge} 0 300n 0 {300n+edge} {vddl} 305.5n {vddl} {305.5n+edge} 0)
Vphase1 phase1_source 0 PWL(0 0 250n 0 {250n+edge} {vddl} 255.5n {vddl} {255.5n+edge} 0 320n 0 {320n+edge} {vddl} 325.5n {vddl} {325.5n+edge} 0)
Vphase2 phase2_source 0 PWL(0 0 250n 0 {250n+edge} {vddl} 255.5n {vddl} {255.5n+edge} 0 340n 0 {340n+edge} {vddl} 345.5n {vddl} {345.5n+edge} 0)
Vphase3 phase3_source 0 PWL(0 0 250n 0 {250n+edge} {vddl} 255.5n {vddl} {255.5n+edge} 0 360n 0 {360n+edge} {vddl} 365.5n {vddl} {365.5n+edge} 0)
Vphase4 phase4_source 0 PWL(0 0 250n 0 {250n+edge} {vddl} 255.5n {vddl} {255.5n+edge} 0 380n 0 {380n+edge} {vddl} 385.5n {vddl} {385.5n+edge} 0)
Vphase5 phase5_source 0 PWL(0 0 250n 0 {250n+edge} {vddl} 255.5n {vddl} {255.5n+edge} 0 400n 0 {400n+edge} {vddl} 405.5n {vddl} {405.5n+edge} 0)
Vphase6 phase6_source 0 PWL(0 0 250n 0 {250n+edge} {vddl} 255.5n {vddl} {255.5n+edge} 0 420n 0 {420n+edge} {vddl} 425.5n {vddl} {425.5n+edge} 0)
Vphase7 phase7_source 0 PWL(0 0 250n 0 {250n+edge} {vddl} 255.5n {vddl} {255.5n+edge} 0 440n 0 {440n+edge} {vddl} 445.5n {vddl} {445.5n+edge} 0)

* Rail at one level through the source resistance
Vrail rail_drive 0 PWL(0 0 200n {level})
Rrail rail_drive rail 20
Xrail_wire rail vss cparasitic c=100f

* Mux idle as between readouts: selects off, bus held at the reset level
Vvrst vrst_drive 0 PWL(0 0 200n 1.32)
Rvrst vrst_drive vrst 100
Vsel0 sel0_source 0 0
Vsel1 sel1_source 0 0
Vsel2 sel2_source 0 0
Vsel3 sel3_source 0 0
Vsel4 sel4_source 0 0
Vsel5 sel5_source 0 0
Vsel6 sel6_source 0 0
Vsel7 sel7_source 0 0
Vbus_rst bus_rst_source 0 PWL(0 0 200n {vddl})
Xbus_load bus vss cparasitic c=10f

* Sample array
Xarray rail bus vrst track0 track1 track2 track3 track4 track5 track6 track7
+ track_b0 track_b1 track_b2 track_b3 track_b4 track_b5 track_b6 track_b7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 bus_rst bus_rst_b vddh vss sample_array

.tran 10p 480n 0 20p
.save v(xarray.hold0) v(xarray.hold1) v(xarray.hold2) v(xarray.hold3) v(xarray.hold4) v(xarray.hold5) v(xarray.hold6) v(xarray.hold7)

* Held values after the last cell has opened
.meas tran held0 find v(xarray.hold0) at=470n
.meas tran held1 find v(xarray.hold1) at=470n
.meas tran held2 find v(xarray.hold2) at=470n
.meas tran held3 find v(xarray.hold3) at=470n
.meas tran held4 find v(xarray.hold4) at=470n
.meas tran held5 find v(xarray.hold5) at=470n
.meas tran held6 find v(xarray.hold6) at=470n
.meas tran held7 find v(xarray.hold7) at=470n

* Spread over the cells, and what the correction from cells 0 and 7 leaves at cell 3
.meas tran mean_v param='(held0+held1+held2+held3+held4+held5+held6+held7)/8'
.meas tran spread_mv param='1e3*(max(max(max(held0,held1),max(held2,held3)),max(max(held4,held5),max(held6,held7)))-min(min(min(held0,held1),min(held2,held3)),min(min(held4,held5),min(held6,held7))))'
.meas tran sigma_mv param='1e3*sqrt(((held0-mean_v)**2+(held1-mean_v)**2+(held2-mean_v)**2+(held3-mean_v)**2+(held4-mean_v)**2+(held5-mean_v)**2+(held6-mean_v)**2+(held7-mean_v)**2)/7)'
.meas tran residue_mv param='1e3*abs(held3-(4*held0+3*held7)/7)'
.end
