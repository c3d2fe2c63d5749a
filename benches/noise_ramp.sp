Ramp and comparator noise
.include ../analog/ramp_generator.spice
.include ../analog/comparator.spice

* Supplies and bias
vsupply vddh 0 dc {vdd}
vlogic vddl 0 dc {vddl}
iref vddh iref dc 5u
vvrst vrst 0 dc 1.32

* Reset off during the window
vrst_hi ramp_rst 0 dc 0
vrst_lo ramp_rst_b 0 dc {vdd}

* Ramp held at mid range, its current read through a transimpedance of 1 V/A
vhold ramp 0 dc 0.9 ac 1
hprobe probe 0 vhold 1

* Comparator inputs
vbus bus 0 dc 0.9
vloadbus loadbus 0 dc 0.9
vcompramp compramp 0 dc 0.9

* Blocks
xramp iref nbias ramp vrst ramp_rst ramp_rst_b vddh 0 ramp_generator
xload loadbus ramp nbias loadout vddh vddl 0 comparator
xcomp bus compramp nbias out vddh vddl 0 comparator
cadc out 0 5f
cload loadout 0 5f

* Kit resistor for the noise check
itest 0 rtop dc 0
xrtest rtop 0 0 rhigh w=1u l=10u
ctest rtop 0 1p
btemp kelvin 0 v=temper+273.15

.control
set boltzmann = 1.380649e-23
set window = 2.56e-6

* Check a kit resistor against 4kTR and kT/C
alter itest dc = 1u
op
let r_test = v(rtop)/1u
let t_kelvin = v(kelvin)
set r_test = $&r_test
set t_kelvin = $&t_kelvin
alter itest dc = 0
alter itest ac = 1
noise v(rtop) itest dec 20 1e3 1e12
let ktc_ratio = onoise_total^2/($boltzmann*$t_kelvin/1p)
set ktc_ratio = $&ktc_ratio
setplot noise1
let resistor_noise_ratio = onoise_spectrum[0]^2/(4*$boltzmann*$t_kelvin*$r_test)
set resistor_noise_ratio = $&resistor_noise_ratio
alter itest ac = 0

* Measure the ramp capacitance
ac lin 1 1e6 1e6
let c_ramp = abs(imag(i(vhold)))/(2*pi*1e6)
set c_ramp = $&c_ramp
let c_ramp_pf = c_ramp*1e12
set c_ramp_pf = $&c_ramp_pf

* Measure the bus load of one comparator
alter vhold ac = 0
alter vbus ac = 1
ac lin 1 1e6 1e6
let c_bus = abs(imag(i(vbus)))/(2*pi*1e6)*1e15
set c_bus = $&c_bus
alter vbus ac = 0
alter vhold ac = 1

* Integrate the sink current noise over one window
* The ramp voltage at the end of a window of length T is the integral of the
* current over T divided by C, so its variance is the current spectrum times
* sin^2(pi f T)/(pi f)^2, integrated, over C^2. Above 5 MHz the mean value of
* that weight replaces the sin^2 term, which the grid no longer resolves.
noise v(probe) vhold dec 200 1e3 1e9
setplot noise3
let f = frequency
let n = length(f)
let weight = (f lt 5e6)*sin(pi*f*$window)^2/(pi*f)^2 + (f ge 5e6)*0.5/(pi*f)^2
let density = onoise_spectrum^2*weight
let lo = density[0,n-2]
let hi = density[1,n-1]
let step = f[1,n-1] - f[0,n-2]
let charge_variance = mean(0.5*(lo + hi)*step)*(n - 1)
let ramp_noise_uv = sqrt(charge_variance)/$c_ramp*1e6
set ramp_noise_uv = $&ramp_noise_uv

* Find the comparator trip point
dc vcompramp 0.89 0.91 20u
let logic_level = v(vddl)
let half = 0.5*logic_level[0]
meas dc trip when v(out)=$&half fall=1
alter vcompramp dc = $&trip
alter vbus ac = 1

* Refer the second-stage output noise to the bus
* Integrated up to 10 GHz, this counts the comparator noise over its own bandwidth.
noise v(xcomp.second) vbus dec 50 1e3 1e10
setplot noise5
let gain = onoise_spectrum[0]/inoise_spectrum[0]
set gain = $&gain
setplot noise6
let comparator_noise_uv = onoise_total/$gain*1e6
set comparator_noise_uv = $&comparator_noise_uv

echo "resistor_noise_ratio = $resistor_noise_ratio"
echo "ktc_ratio = $ktc_ratio"
echo "ramp_capacitance_pf = $c_ramp_pf"
echo "bus_load_ff = $c_bus"
echo "ramp_noise_uv = $ramp_noise_uv"
echo "comparator_gain = $gain"
echo "comparator_noise_uv = $comparator_noise_uv"
.endc
.end
