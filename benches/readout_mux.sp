Readout mux gain, settling and supply shift

* Solve with KLU, whose factor time stays flat at -40 C where Sparse's grew fifteenfold
.options klu
.include ../analog/readout_mux.spice
.include ../analog/level_shifter.spice

.param edge=100p t0=500n read=2800n
.param t1={t0+read} t2={t0+2*read}

* Supplies and reset level
Vvddh vddh 0 PWL(0 0 200n {vdd})
Vvddl vddl 0 PWL(0 0 200n {vddl})
Vvss vss 0 0
Vvrst vrst_drive 0 1.32
Rvrst vrst_drive vrst 100

* Preset the hold capacitors and then release them
* The preset gate swings a fixed 3.3 V so the held values do not move with VDDH
Vpreset_gate preset_gate 0 PWL(0 0 220n 0 {220n+edge} 3.3 420n 3.3 {420n+edge} 0)
Vpreset_low preset_low 0 0.52
Vpreset_high preset_high 0 1.28
Vpreset_mid preset_mid 0 0.90
Rpreset_low preset_low source0 20
Rpreset_high preset_high source1 20
Rpreset_mid preset_mid source_mid 20
Xpreset0 hold0 preset_gate source0 vss sg13_hv_nmos w=2u l=0.45u
Xpreset1 hold1 preset_gate source1 vss sg13_hv_nmos w=2u l=0.45u
Xpreset2 hold2 preset_gate source_mid vss sg13_hv_nmos w=2u l=0.45u
Xpreset3 hold3 preset_gate source_mid vss sg13_hv_nmos w=2u l=0.45u
Xpreset4 hold4 preset_gate source_mid vss sg13_hv_nmos w=2u l=0.45u
Xpreset5 hold5 preset_gate source_mid vss sg13_hv_nmos w=2u l=0.45u
Xpreset6 hold6 preset_gate source_mid vss sg13_hv_nmos w=2u l=0.45u
Xpreset7 hold7 preset_gate source_mid vss sg13_hv_nmos w=2u l=0.45u

* Hold capacitors
Xhold0 hold0 vss cap_cmim w=25.82u l=25.82u
Xhold1 hold1 vss cap_cmim w=25.82u l=25.82u
Xhold2 hold2 vss cap_cmim w=25.82u l=25.82u
Xhold3 hold3 vss cap_cmim w=25.82u l=25.82u
Xhold4 hold4 vss cap_cmim w=25.82u l=25.82u
Xhold5 hold5 vss cap_cmim w=25.82u l=25.82u
Xhold6 hold6 vss cap_cmim w=25.82u l=25.82u
Xhold7 hold7 vss cap_cmim w=25.82u l=25.82u

* Control logic inputs
* Each read is a bus reset of two cycles, one cycle with both off, then the select for 9 plus 266 cycles
Vbus_rst_drive bus_rst_drive 0 PWL(0 0 250n 0 {250n+edge} {vddl} {t0+20n} {vddl} {t0+20n+edge} 0
+ {t1} 0 {t1+edge} {vddl} {t1+20n} {vddl} {t1+20n+edge} 0
+ {t2} 0 {t2+edge} {vddl} {t2+20n} {vddl} {t2+20n+edge} 0)
Vsel0_drive sel0_drive 0 PWL(0 0 {t0+30n} 0 {t0+30n+edge} {vddl} {t0+2780n} {vddl} {t0+2780n+edge} 0)
Vsel1_drive sel1_drive 0 PWL(0 0 {t1+30n} 0 {t1+30n+edge} {vddl} {t1+2780n} {vddl} {t1+2780n+edge} 0)
Vsel2_drive sel2_drive 0 PWL(0 0 {t2+30n} 0 {t2+30n+edge} {vddl} {t2+2780n} {vddl} {t2+2780n+edge} 0)
Rbus_rst_drive bus_rst_drive bus_rst_a 100
Rsel0_drive sel0_drive sel0_a 100
Rsel1_drive sel1_drive sel1_a 100
Rsel2_drive sel2_drive sel2_a 100
Xbus_rst_buf bus_rst_in bus_rst_a vddl vss sg13g2_buf_1
Xbus_rst_inv bus_rst_in_b bus_rst_a vddl vss sg13g2_inv_1
Xsel0_buf sel0_in sel0_a vddl vss sg13g2_buf_1
Xsel0_inv sel0_in_b sel0_a vddl vss sg13g2_inv_1
Xsel1_buf sel1_in sel1_a vddl vss sg13g2_buf_1
Xsel1_inv sel1_in_b sel1_a vddl vss sg13g2_inv_1
Xsel2_buf sel2_in sel2_a vddl vss sg13g2_buf_1
Xsel2_inv sel2_in_b sel2_a vddl vss sg13g2_inv_1

* Level shifters
Xshift_bus_rst bus_rst_in bus_rst_in_b bus_rst bus_rst_b vddh vss level_shifter
Xshift_sel0 sel0_in sel0_in_b sel0 sel_b0 vddh vss level_shifter
Xshift_sel1 sel1_in sel1_in_b sel1 sel_b1 vddh vss level_shifter
Xshift_sel2 sel2_in sel2_in_b sel2 sel_b2 vddh vss level_shifter

* Mux with the idle selects held off
Xmux hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7 sel0 sel1 sel2 vss vss vss vss vss sel_b0 sel_b1 sel_b2 vddh vddh vddh vddh vddh
+ bus_rst bus_rst_b vrst bus vddh vss readout_mux

* Comparator input
Xcomparator_input bus vss cparasitic c=10f

* Save only what is measured, as a card, which outlives each reset where a save command does not
.save v(bus) v(hold0) v(hold1) v(hold2) v(sel0) v(sel1) v(sel2) v(vddh)

.control
* Set the read windows
let t_read = 2800e-9
let t_start = vector(3)
let t_start[0] = 500e-9
let t_start[1] = t_start[0] + t_read
let t_start[2] = t_start[1] + t_read
let t_hold = t_start + 29e-9
let t_ramp = t_start + 120e-9
let t_end = t_start + 2779e-9
let at_hold0 = t_hold[0]
let at_hold1 = t_hold[1]
let at_hold2 = t_hold[2]
let at_ramp0 = t_ramp[0]
let at_ramp1 = t_ramp[1]
let at_ramp2 = t_ramp[2]
let at_end0 = t_end[0]
let at_end1 = t_end[1]
let at_end2 = t_end[2]

* Run at the corner supply
tran 0.2n 8950n 0 1n
meas tran vddh_level find v(vddh) at=400n
let half_h = vddh_level/2
meas tran hold_low find v(hold0) at=$&at_hold0
meas tran hold_high find v(hold1) at=$&at_hold1
meas tran hold_mid find v(hold2) at=$&at_hold2
meas tran bus_low find v(bus) at=$&at_ramp0
meas tran bus_high find v(bus) at=$&at_ramp1
meas tran bus_mid find v(bus) at=$&at_ramp2
meas tran bus_end_low find v(bus) at=$&at_end0
meas tran bus_end_high find v(bus) at=$&at_end1
meas tran bus_end_mid find v(bus) at=$&at_end2
meas tran select_low when v(sel0)=$&half_h rise=1
meas tran select_high when v(sel1)=$&half_h rise=1
meas tran select_mid when v(sel2)=$&half_h rise=1

* Derive gain, capacitance and nonlinearity
* The hold capacitance is the 25.82 um cap_cmim at typical, 1004 fF with its perimeter term
let bus_gain = (bus_high - bus_low)/(hold_high - hold_low)
let bus_cap_ff = 1004*(1/bus_gain - 1)
let sharing_nonlinearity_mv = (bus_mid - bus_low - bus_gain*(hold_mid - hold_low))/bus_gain*1e3

* Find the last time the bus is 0.1 mV from its value at the ramp start
let outside = abs(v(bus) - bus_low) gt 1e-4
let late = outside*(time ge select_low)*(time le at_ramp0)*time
let settle_low = vecmax(late) - select_low
let outside = abs(v(bus) - bus_high) gt 1e-4
let late = outside*(time ge select_high)*(time le at_ramp1)*time
let settle_high = vecmax(late) - select_high
let outside = abs(v(bus) - bus_mid) gt 1e-4
let late = outside*(time ge select_mid)*(time le at_ramp2)*time
let settle_mid = vecmax(late) - select_mid
let settle_ns = settle_low*1e9
if settle_high*1e9 > settle_ns
  let settle_ns = settle_high*1e9
end
if settle_mid*1e9 > settle_ns
  let settle_ns = settle_mid*1e9
end

* Measure the bus drift over the conversion
let drift = vector(3)
let drift[0] = bus_end_low - bus_low
let drift[1] = bus_end_high - bus_high
let drift[2] = bus_end_mid - bus_mid
let bus_drift_mv = vecmax(abs(drift))*1e3
print bus_gain bus_cap_ff sharing_nonlinearity_mv settle_ns bus_drift_mv

* Rerun at both supply ends
* Each result is kept in a shell variable because the next run starts a new plot
alterparam vdd=3.0
reset
tran 0.2n 8950n 0 1n
meas tran bus_low_3v0 find v(bus) at=$&at_ramp0
meas tran bus_high_3v0 find v(bus) at=$&at_ramp1
meas tran bus_mid_3v0 find v(bus) at=$&at_ramp2
set bus_low_3v0 = $&bus_low_3v0
set bus_high_3v0 = $&bus_high_3v0
set bus_mid_3v0 = $&bus_mid_3v0
alterparam vdd=3.6
reset
tran 0.2n 8950n 0 1n
meas tran bus_low_3v6 find v(bus) at=$&at_ramp0
meas tran bus_high_3v6 find v(bus) at=$&at_ramp1
meas tran bus_mid_3v6 find v(bus) at=$&at_ramp2

* Pick the largest shift and keep its sign
let shift = vector(3)
let shift[0] = bus_low_3v6 - $bus_low_3v0
let shift[1] = bus_high_3v6 - $bus_high_3v0
let shift[2] = bus_mid_3v6 - $bus_mid_3v0
let vddh_shift_mv = shift[0]*1e3
if abs(shift[1]) > abs(vddh_shift_mv/1e3)
  let vddh_shift_mv = shift[1]*1e3
end
if abs(shift[2]) > abs(vddh_shift_mv/1e3)
  let vddh_shift_mv = shift[2]*1e3
end
let shift_low_mv = shift[0]*1e3
let shift_high_mv = shift[1]*1e3
let shift_mid_mv = shift[2]*1e3
print shift_low_mv shift_high_mv shift_mid_mv vddh_shift_mv
.endc
.end
