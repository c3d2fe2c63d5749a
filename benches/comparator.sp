Comparator delay and recovery

* Solve with KLU, whose factor time stays flat at -40 C where Sparse's grew fifteenfold
.options klu
.include ../analog/ramp_generator.spice
.include ../analog/comparator.spice

.param vrst_level=1.32 edge=150p
.param t_up=200n t_step1=600n t_rel1=690n t_rst2=1100n t_step2=1500n t_rel2=1590n

* Supplies from a ramp, the comparator on its own VDDH source
vsupply vddh 0 pwl(0 0 {t_up} {vdd})
vcompsupply vddh_comp 0 pwl(0 0 {t_up} {vdd})
vlogic vddl 0 pwl(0 0 {t_up} {vddl})
iref vddh iref pwl(0 0 {t_up} 5u)

* Reset level
vvrst vrst_source 0 pwl(0 0 {t_up} {vrst_level})
rvrst vrst_source vrst 50
cvrst vrst 0 2p

* Ramp reset from a level shifter
vrst_hi rst_source 0 pwl(0 0 {t_up} {vdd} {t_rel1} {vdd} {t_rel1+edge} 0 {t_rst2} 0 {t_rst2+edge} {vdd} {t_rel2} {vdd} {t_rel2+edge} 0)
vrst_lo rstb_source 0 pwl(0 0 {t_rel1} 0 {t_rel1+edge} {vdd} {t_rst2} {vdd} {t_rst2+edge} 0 {t_rel2} 0 {t_rel2+edge} {vdd})
rrst rst_source ramp_rst 200
rrstb rstb_source ramp_rst_b 200

* Bus held by a cell behind a transmission gate
* The bus rests 5 mV above the reset level so that the comparator starts crossed.
vbus bus_source 0 pwl(0 0 {t_up} {vrst_level+5m} {t_step1} {vrst_level+5m} {t_step1+edge} 1.30 {t_rst2} 1.30 {t_rst2+edge} {vrst_level+5m} {t_step2} {vrst_level+5m} {t_step2+edge} 0.50)
rbus_source bus_source cell 20
ccell cell 0 1p
rgate cell bus 2k
cbus bus 0 50f

* Blocks
xramp iref nbias ramp vrst ramp_rst ramp_rst_b vddh 0 ramp_generator
xcomp bus ramp nbias out vddh_comp vddl 0 comparator
cadc out 0 5f

.control
* Keep the times below equal to the .param line.
tran 0.2n 5200n 0 1n
let logic_level = v(vddl)
let half = 0.5*logic_level[length(logic_level)-1]

* Measure recovery from the crossed state
* Recovery is left undefined, which voids the run, unless the comparator starts crossed.
meas tran out_crossed find v(out) at=590n
if out_crossed > half
  meas tran t_recovered when v(out)=$&half fall=1 from=600n
  let recovery_ns = (t_recovered - 600n)*1e9
else
  echo "error: comparator not crossed before the bus step"
end

* Measure delay at the top of the range
meas tran t_cross_high when v(ramp)=v(bus) fall=1 from=690n
meas tran t_out_high when v(out)=$&half rise=1 from=690n
let delay_high_ns = (t_out_high - t_cross_high)*1e9

* Measure delay at the bottom of the range
meas tran t_cross_low when v(ramp)=v(bus) fall=1 from=1590n
meas tran t_out_low when v(out)=$&half rise=1 from=1590n
let delay_low_ns = (t_out_low - t_cross_low)*1e9
let delay_change_ns = abs(delay_high_ns - delay_low_ns)

* Average the supply current while uncrossed
meas tran i_high avg i(vcompsupply) from=1700n to=3700n
meas tran i_low avg i(vlogic) from=1700n to=3700n
let supply_ua = -(i_high + i_low)*1e6

echo "recovery_ns = $&recovery_ns"
echo "delay_high_ns = $&delay_high_ns"
echo "delay_low_ns = $&delay_low_ns"
echo "delay_change_ns = $&delay_change_ns"
echo "supply_ua = $&supply_ua"

* Take the trip point at each supply
* The trip is the ramp at the output edge against the bus held before release, so it holds the offset
* and the delay at the ramp's slope. The corner's own run serves its supply, and the others rerun.
* Their measures are kept out of the log, because every printed name is a figure.
set half_level = $&half
meas tran vddh_level find v(vddh) at=590n > /dev/null
meas tran bus_high find v(bus) at=689n > /dev/null
meas tran ramp_high find v(ramp) at=$&t_out_high > /dev/null
meas tran bus_low find v(bus) at=1589n > /dev/null
meas tran ramp_low find v(ramp) at=$&t_out_low > /dev/null
let trip_high_mv = (ramp_high - bus_high)*1e3
let trip_low_mv = (ramp_low - bus_low)*1e3
echo "comparator_supply $&vddh_level $&bus_high $&trip_high_mv"
echo "comparator_supply $&vddh_level $&bus_low $&trip_low_mv"
set corner_vddh = $&vddh_level
foreach supply 3.0 3.3 3.6
  if abs($corner_vddh - $supply) > 0.01
    alterparam vdd = $supply
    reset
    tran 0.2n 5200n 0 1n
    meas tran vddh_level find v(vddh) at=590n > /dev/null
    meas tran bus_high find v(bus) at=689n > /dev/null
    meas tran out_before_high find v(out) at=689n > /dev/null
    meas tran t_out_high when v(out)=$half_level rise=1 from=690n > /dev/null
    meas tran ramp_high find v(ramp) at=$&t_out_high > /dev/null
    meas tran bus_low find v(bus) at=1589n > /dev/null
    meas tran out_before_low find v(out) at=1589n > /dev/null
    meas tran t_out_low when v(out)=$half_level rise=1 from=1590n > /dev/null
    meas tran ramp_low find v(ramp) at=$&t_out_low > /dev/null
    let trip_high_mv = (ramp_high - bus_high)*1e3
    let trip_low_mv = (ramp_low - bus_low)*1e3

    * Leave a case out unless the comparator was uncrossed at its release, so the post fails
    if out_before_high < $half_level
      echo "comparator_supply $&vddh_level $&bus_high $&trip_high_mv"
    end
    if out_before_low < $half_level
      echo "comparator_supply $&vddh_level $&bus_low $&trip_low_mv"
    end
  end
end
.endc
.end
