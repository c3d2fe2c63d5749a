Cell-to-cell spread of the held value

* Solve with KLU, whose factor time stays flat at -40 C where Sparse's grew fifteenfold
.options klu

* Supplies from a ramp
Vvddh vddh 0 PWL(0 0 200n {vdd})
Vvss vss 0 0

* Track phases through the level shifter's output impedance
* The cells take turns 20 ns apart, so each opens with the same load on the rail.
.param level=0.9 edge=150p
Vtrack0 track_drive0 0 PWL(0 0 300n 0 {300n+edge} {vdd} 305.5n {vdd} {305.5n+edge} 0)
Vtrack_b0 track_b_drive0 0 PWL(0 0 200n {vdd} 300n {vdd} {300n+edge} 0 305.5n 0 {305.5n+edge} {vdd})
Vtrack1 track_drive1 0 PWL(0 0 320n 0 {320n+edge} {vdd} 325.5n {vdd} {325.5n+edge} 0)
Vtrack_b1 track_b_drive1 0 PWL(0 0 200n {vdd} 320n {vdd} {320n+edge} 0 325.5n 0 {325.5n+edge} {vdd})
Vtrack2 track_drive2 0 PWL(0 0 340n 0 {340n+edge} {vdd} 345.5n {vdd} {345.5n+edge} 0)
Vtrack_b2 track_b_drive2 0 PWL(0 0 200n {vdd} 340n {vdd} {340n+edge} 0 345.5n 0 {345.5n+edge} {vdd})
Vtrack3 track_drive3 0 PWL(0 0 360n 0 {360n+edge} {vdd} 365.5n {vdd} {365.5n+edge} 0)
Vtrack_b3 track_b_drive3 0 PWL(0 0 200n {vdd} 360n {vdd} {360n+edge} 0 365.5n 0 {365.5n+edge} {vdd})
Vtrack4 track_drive4 0 PWL(0 0 380n 0 {380n+edge} {vdd} 385.5n {vdd} {385.5n+edge} 0)
Vtrack_b4 track_b_drive4 0 PWL(0 0 200n {vdd} 380n {vdd} {380n+edge} 0 385.5n 0 {385.5n+edge} {vdd})
Vtrack5 track_drive5 0 PWL(0 0 400n 0 {400n+edge} {vdd} 405.5n {vdd} {405.5n+edge} 0)
Vtrack_b5 track_b_drive5 0 PWL(0 0 200n {vdd} 400n {vdd} {400n+edge} 0 405.5n 0 {405.5n+edge} {vdd})
Vtrack6 track_drive6 0 PWL(0 0 420n 0 {420n+edge} {vdd} 425.5n {vdd} {425.5n+edge} 0)
Vtrack_b6 track_b_drive6 0 PWL(0 0 200n {vdd} 420n {vdd} {420n+edge} 0 425.5n 0 {425.5n+edge} {vdd})
Vtrack7 track_drive7 0 PWL(0 0 440n 0 {440n+edge} {vdd} 445.5n {vdd} {445.5n+edge} 0)
Vtrack_b7 track_b_drive7 0 PWL(0 0 200n {vdd} 440n {vdd} {440n+edge} 0 445.5n 0 {445.5n+edge} {vdd})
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

* Rail at one level through the source resistance
Vrail rail_drive 0 {level}
Rrail rail_drive rail 20
Xrail_wire rail vss cparasitic c=100f

* Mux idle as between readouts
Vvrst vrst_drive 0 1.32
Rvrst vrst_drive vrst 100
Vidle idle_drive 0 0
Vidle_b idle_b_drive 0 PWL(0 0 200n {vdd})
Ridle idle_drive idle 300
Ridle_b idle_b_drive idle_b 300
Xbus_load bus vss cparasitic c=10f

* Sample array
Xarray rail bus vrst track0 track1 track2 track3 track4 track5 track6 track7
+ track_b0 track_b1 track_b2 track_b3 track_b4 track_b5 track_b6 track_b7
+ idle idle idle idle idle idle idle idle idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle vddh vss sample_array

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
