Level shifter delay, skew and leakage

* Solve with KLU, whose factor time stays flat at -40 C where Sparse's grew fifteenfold
.options klu
.include ../analog/level_shifter.spice

.param edge=100p t_rise=400n t_fall=600n

* Supplies
Vvddh vddh 0 PWL(0 0 200n {vdd})
Vvddl vddl 0 PWL(0 0 200n {vddl})
Vvss vss 0 0

* Logic input through the stdcells
Vdrive drive 0 PWL(0 0 {t_rise} 0 {t_rise+edge} {vddl} {t_fall} {vddl} {t_fall+edge} 0)
Rdrive drive a 100
Xbuf in a vddl vss sg13g2_buf_1
Xinv in_b a vddl vss sg13g2_inv_1

* Shifter with a track-phase load on both outputs
Xdut in in_b out out_b vddh vss level_shifter
Xload out vss cparasitic c=50f
Xload_b out_b vss cparasitic c=50f

.control
save v(vddh) v(vddl) v(in) v(out) v(out_b) i(vvddh)
tran 5p 700n

* Take the thresholds from the settled supplies
meas tran vddh_level find v(vddh) at=390n
meas tran vddl_level find v(vddl) at=390n
let half_h = vddh_level/2
let half_l = vddl_level/2

* Check the power-up state
meas tran start_out_v find v(out) at=390n
meas tran start_out_b_v find v(out_b) at=390n

* Measure delays from the shifter pins
meas tran delay_rise trig v(in) val=$&half_l rise=1 td=390n targ v(out) val=$&half_h rise=1 td=390n
meas tran delay_fall trig v(in) val=$&half_l fall=1 td=590n targ v(out) val=$&half_h fall=1 td=590n
meas tran skew_rise trig v(out) val=$&half_h rise=1 td=390n targ v(out_b) val=$&half_h fall=1 td=390n
meas tran skew_fall trig v(out) val=$&half_h fall=1 td=590n targ v(out_b) val=$&half_h rise=1 td=590n
meas tran delay_b_fall trig v(in) val=$&half_l rise=1 td=390n targ v(out_b) val=$&half_h fall=1 td=390n
meas tran delay_b_rise trig v(in) val=$&half_l fall=1 td=590n targ v(out_b) val=$&half_h rise=1 td=590n

* Check full swing in both states
meas tran out_high find v(out) at=590n
meas tran out_b_low find v(out_b) at=590n
meas tran out_low find v(out) at=690n
meas tran out_b_high find v(out_b) at=690n

* Average idle supply current in both states
meas tran idle_low avg i(vvddh) from=300n to=390n
meas tran idle_high avg i(vvddh) from=500n to=590n
meas tran charge_cycle integ i(vvddh) from=390n to=690n

* Convert units and keep the worse state
* delay_fall_ns is the slowest of the four output edges: the fall of out and the rise of out_b after the input
* falls are the slow ones, since out_b waits for out.
let delay_rise_ns = delay_rise*1e9
let delay_out_fall_ns = delay_fall*1e9
let delay_out_b_fall_ns = delay_b_fall*1e9
let delay_out_b_rise_ns = delay_b_rise*1e9
let delay_fall_ns = delay_out_fall_ns
if delay_out_b_rise_ns > delay_fall_ns
  let delay_fall_ns = delay_out_b_rise_ns
end
if delay_out_b_fall_ns > delay_fall_ns
  let delay_fall_ns = delay_out_b_fall_ns
end
if delay_rise_ns > delay_fall_ns
  let delay_fall_ns = delay_rise_ns
end
let skew_rise_ns = skew_rise*1e9
let skew_fall_ns = skew_fall*1e9
let swing_low = (out_high - out_b_low)/vddh_level
let swing_high = (out_b_high - out_low)/vddh_level
let swing_fraction = swing_low
if swing_high < swing_low
  let swing_fraction = swing_high
end
let leak_na = -idle_low*1e9
if -idle_high*1e9 > leak_na
  let leak_na = -idle_high*1e9
end

* Remove leakage from the energy of one full cycle
let energy_pj = -(charge_cycle - 150n*(idle_low + idle_high))*vddh_level*1e12
print delay_rise_ns delay_out_fall_ns delay_out_b_fall_ns delay_out_b_rise_ns delay_fall_ns skew_rise_ns skew_fall_ns swing_fraction leak_na energy_pj
.endc
.end
