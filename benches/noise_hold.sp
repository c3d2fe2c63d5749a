Hold cell kT/C noise
.include ../analog/bootstrap_switch.spice
.include ../analog/hold_cell.spice

* Supplies, and a tracking phase: held at DC for the noise analysis, and raised after a hold phase in the
* transient that finds the boosted gate's level. The transient starts from the hold phase's operating point.
Vvddh vddh 0 {vdd}
Vvss vss 0 0
Vtrack track_drive 0 DC 0 PWL(0 0 20n 0 20.1n {vdd})
Vtrack_b track_b_drive 0 DC {vdd} PWL(0 {vdd} 20n {vdd} 20.1n 0)
Rtrack track_drive track 300
Rtrack_b track_b_drive track_b 300

* Rail through the source resistance
Vrail rail_drive 0 0.9 ac 1
Rrail rail_drive rail 20
Xrail_wire rail vss cparasitic c=100f

* Cell with its readout load
Xcell rail hold track track_b vddh vss hold_cell
Xmux_load hold vss cparasitic c=5f

* Boosted state while tracking
* The boost capacitor's top plate and the switch gate hold their level by charge alone: in DC only the charge
* PMOS's leakage to VDDH (tens of Gohm at tt) sets them, at VDDH instead of about the rail plus 0.8 VDDH. This
* keeper gives them the level that a hold phase leaves, as found by the transient below. 100 Mohm on the 0.5 pF
* plate puts its pole near 3 kHz, where the switch holds the hold node on the rail, and overrides the leakage;
* the deck prints how far the kept gate lies from the tracking one (0.05 mV at tt).
Vkeep keep 0 {vdd}
Rkeep keep xcell.xswitch.top 100Meg

* Reference network with a known kT/C
Vref ref_drive 0 0 ac 1
Rref ref_drive ref 1k
Cref ref 0 1p

.control
* Keep the sparse solver because KLU breaks noise analysis
option sparse

* Find the gate level that a hold phase leaves for tracking, and keep the plate there
let gate_level = vector(2)
tran 10p 60n
meas tran gate_tracking find v(xcell.xswitch.gate) at=59n
meas tran top_tracking find v(xcell.xswitch.top) at=59n
let gate_level[0] = gate_tracking
let track_high = @vvddh[dc]
alter vtrack dc = $&track_high
alter vtrack_b dc = 0
alter vkeep dc = $&top_tracking
op
let gate_level[1] = v(xcell.xswitch.gate)
let gate_state_mv = 1e3 * (gate_level[1] - gate_level[0])
echo "gate levels while tracking, transient and kept operating point: $&gate_level"
echo "gate_state_mv = $&gate_state_mv"

set boltzmann = 1.380649e-23
set kelvin = "$temp + 273.15"

* Integrate the held node's noise
* Stop at 100 GHz because the MIM model's 55 mOhm series resistor leaves a flat floor above the pole.
noise v(hold) Vrail dec 20 1k 100G
let ktc_uv = 1e6 * noise2.onoise_total
let ktc_expected_uv = 1e6 * sqrt($boltzmann * ($kelvin) / 1.005e-12)
let ktc_ratio = ktc_uv / ktc_expected_uv

* Compare the switch's flat noise with its resistance from the pole
let gain = noise1.onoise_spectrum / noise1.inoise_spectrum
let noise_ohm = noise1.onoise_spectrum[40]^2 / (4 * $boltzmann * ($kelvin))
let pole_ohm = sqrt(1 / gain[120]^2 - 1) / (2 * pi * noise1.frequency[120] * 1.005e-12)
let thermal_ratio = noise_ohm / pole_ohm
echo "switch noise $&noise_ohm ohm against $&pole_ohm ohm from the pole"
echo "thermal_noise_ratio = $&thermal_ratio"
echo "ktc_uv = $&ktc_uv"
echo "ktc_expected_uv = $&ktc_expected_uv"
echo "ktc_ratio = $&ktc_ratio"

* Check that a plain resistor makes its kT/C
noise v(ref) Vref dec 20 1k 100G
let reference_ratio = 1e6 * noise4.onoise_total / (1e6 * sqrt($boltzmann * ($kelvin) / 1e-12))
echo "reference_ratio = $&reference_ratio"
.endc
.end
