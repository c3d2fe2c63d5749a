Hold droop
.include ../analog/bootstrap_switch.spice
.include ../analog/hold_cell.spice

.param edge=150p

* Supplies from a ramp
Vvddh vddh 0 PWL(0 0 200n {vdd})
Vvss vss 0 0

* One track phase through the level shifter's output impedance
Vtrack track_drive 0 PWL(0 0 300n 0 {300n+edge} {vdd} 305.5n {vdd} {305.5n+edge} 0)
Vtrack_b track_b_drive 0 PWL(0 0 200n {vdd} 300n {vdd} {300n+edge} 0 305.5n 0 {305.5n+edge} {vdd})
Rtrack track_drive track 300
Rtrack_b track_b_drive track_b 300

* Rails that swap to the other extreme after the sample
Vlow low_drive 0 PWL(0 0.5 330n 0.5 330.1n 1.3)
Rlow low_drive low 20
Xlow_wire low vss cparasitic c=100f
Vhigh high_drive 0 PWL(0 1.3 330n 1.3 330.1n 0.5)
Rhigh high_drive high 20
Xhigh_wire high vss cparasitic c=100f

* Cells with their readout loads
Xlow_cell low hold_low track track_b vddh vss hold_cell
Xlow_mux hold_low vss cparasitic c=5f
Xhigh_cell high hold_high track track_b vddh vss hold_cell
Xhigh_mux hold_high vss cparasitic c=5f

.tran 1n 25.33u
.save v(hold_low) v(hold_high)

* Move of each held value from just before the rail swap to 25 us later
.meas tran low_start find v(hold_low) at=328n
.meas tran low_end find v(hold_low) at=25.328u
.meas tran high_start find v(hold_high) at=328n
.meas tran high_end find v(hold_high) at=25.328u
.meas tran drift_mv param='1e3 * max(abs(low_end - low_start), abs(high_end - high_start))'
.end
