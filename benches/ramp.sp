Ramp slope and linearity

* Solve with KLU, whose factor time stays flat at -40 C where Sparse's grew fifteenfold
.options klu
.include ../analog/ramp_generator.spice
.include ../analog/comparator.spice

.param vrst_level=1.32 edge=150p t_up=200n t_release=1000n

* Supplies from a ramp
vsupply vddh 0 pwl(0 0 {t_up} {vdd})
vlogic vddl 0 pwl(0 0 {t_up} {vddl})
iref vddh iref pwl(0 0 {t_up} 5u)

* Reset level
vvrst vrst_source 0 pwl(0 0 {t_up} {vrst_level})
rvrst vrst_source vrst 50
cvrst vrst 0 2p

* Ramp reset from a level shifter
vrst_hi rst_source 0 pwl(0 0 {t_up} {vdd} {t_release} {vdd} {t_release+edge} 0)
vrst_lo rstb_source 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd})
rrst rst_source ramp_rst 200
rrstb rstb_source ramp_rst_b 200

* Comparator as the ramp load
vbus bus_source 0 dc 0.9
rbus bus_source bus 2k
cbus bus 0 50f

* Blocks
xramp iref nbias ramp vrst ramp_rst ramp_rst_b vddh 0 ramp_generator
xcomp bus ramp nbias out vddh vddl 0 comparator
cadc out 0 5f

.control
* Keep the release time below equal to t_release.
tran 1n 6000n 0 2n

* Fit the line through the ramp at 1.30 V and 0.50 V
meas tran t_top when v(ramp)=1.30 fall=1 from=1000n
meas tran t_bottom when v(ramp)=0.50 fall=1 from=1000n
let span = t_bottom - t_top
let slope_v_per_us = 0.8/span*1e-6
let mv_per_count = 0.8/span*10e-9*1e3

* Measure the largest departure from the line
let line = 1.30 - 0.8*(time - t_top)/span
let departure = v(ramp) - line
meas tran departure_high max departure from=$&t_top to=$&t_bottom
meas tran departure_low min departure from=$&t_top to=$&t_bottom
let inl_mv = abs(departure_high)*1e3
if abs(departure_low) > abs(departure_high)
  let inl_mv = abs(departure_low)*1e3
end

* Find where the slope has fallen by 1 %
let relative_slope = -deriv(v(ramp))/(slope_v_per_us*1e6)
* A ramp whose slope never comes back within 1 % below 0.5 V has no floor to print
let t_floor = 0
meas tran t_floor when relative_slope=0.99 fall=last from=$&t_bottom

echo "slope_v_per_us = $&slope_v_per_us"
echo "mv_per_count = $&mv_per_count"
echo "inl_mv = $&inl_mv"
if t_floor > 0
  meas tran linear_floor_v find v(ramp) at=$&t_floor
  echo "lowest_linear_v = $&linear_floor_v"
end

* Take the ramp 128 counts after release at each supply
* The corner's own run serves its supply, and the others rerun with the same step.
* Their measures are kept out of the log, because every printed name is a figure.
meas tran vddh_level find v(vddh) at=990n > /dev/null
meas tran ramp_level find v(ramp) at=2280n > /dev/null
echo "ramp_supply $&vddh_level $&ramp_level"
set corner_vddh = $&vddh_level
foreach supply 3.0 3.3 3.6
  if abs($corner_vddh - $supply) > 0.01
    alterparam vdd = $supply
    reset
    tran 1n 6000n 0 2n
    meas tran vddh_level find v(vddh) at=990n > /dev/null
    meas tran ramp_level find v(ramp) at=2280n > /dev/null
    echo "ramp_supply $&vddh_level $&ramp_level"
  end
end
.endc
.end
