"""Real-number model in Icarus"""

import pytest

from scripts import measure, model_sim, transfer
from scripts.measure import MeasureError

# A sampler of unit gain, a bus share of 0.9 from the reset level, a straight ramp of 0.3 mV/ns at 1 uA that starts
# 1 mV below the reset level, and a comparator with no offset and 12.5 ns of delay.
PLAIN = """# plain blocks
sampler_pedestal = 0
sampler_gain = 1
sampler_quadratic = 0
sampler_noise = 0
hold_droop = 0
hold_droop_slope = 0
bus_gain = 0.9
bus_offset = 0
bus_drift = 0
ramp_reset_drop = 1e-3
ramp_line_offset = -1e-3
ramp_slope_per_amp = 3e11
ramp_table_step = 3e-3
ramp_table_points = 2
ramp_departure_0 = 0
ramp_departure_1 = 0
comparator_points = 2
comparator_level_0 = 0.5
comparator_level_1 = 1.3
comparator_offset_0 = 0
comparator_offset_1 = 0
comparator_delay_0 = 12.5e-9
comparator_delay_1 = 12.5e-9
"""
IREF, VRST = 1e-6, 1.30


def plain(tmp_path, text=PLAIN):
    path = tmp_path / "plain.params"
    path.write_text(text)
    return path


def test_held_level_reads_its_worked_code(tmp_path):
    # 1.01 V shares to 1.039 V; the ramp falls 260 mV in 866.7 ns and the comparator adds 12.5 ns, so the
    # synchronised edge latches count ceil(87.92) + 1 = 89 and the code is 255 - (89 - 19) = 185.
    levels = [1.20, 1.10, 1.05, 1.01, 0.90, 0.80, 0.70, 0.60]
    codes = model_sim.staircase(tmp_path, plain(tmp_path), IREF, VRST, levels, [3])
    assert codes[3] == {"code": 185, "over": False, "under": False}


def test_flag_beyond_each_end(tmp_path):
    # 1.35 V shares above the ramp's start; 0.30 V shares to 0.40 V, which the ramp reaches after the last count
    levels = [1.35, 1.10, 1.05, 1.01, 0.90, 0.80, 0.70, 0.30]
    codes = model_sim.staircase(tmp_path, plain(tmp_path), IREF, VRST, levels, [0, 7])
    assert codes[0] == {"code": 255, "over": True, "under": False}
    assert codes[7] == {"code": 0, "over": False, "under": True}


def test_staircase_matches_the_expected_codes_with_defaults(tmp_path):
    text = model_sim.run(tmp_path, "defaults", {"mode": "staircase", "iref": "5.0974e-6", "vrst": "1.32156", "mask": 255,
                                                **{f"level{cell}": f"{volts:.6f}" for cell, volts in enumerate(measure.staircase())}})
    conversions = transfer.read_conversions(text)
    assert sorted(cell for _, cell, _, _ in conversions) == list(range(8))
    codes = [code for _, _, code, _ in conversions]
    assert codes == sorted(codes, reverse=True) and 240 < codes[0] <= 255 and 0 <= codes[-1] < 15
    for _, _, code, expected in conversions:
        assert abs(code - expected) <= 1


def test_sweep_crosses_both_flags(tmp_path):
    conversions = model_sim.sweep(tmp_path, plain(tmp_path), IREF, VRST, measure.LSB)
    codes = [code for _, _, code, _ in conversions]
    assert codes[0] == transfer.UNDER and codes[-1] == transfer.OVER
    assert transfer.codes_found(codes) > 200


@pytest.mark.parametrize("change", [
    lambda text: text + "sampler_gian = 1\n",
    lambda text: text.replace("bus_gain = 0.9", "bus_gain = 0.9x"),
    lambda text: text.replace("ramp_departure_1 = 0\n", ""),
    lambda text: text.replace("comparator_delay_1 = 12.5e-9", "comparator_delay_2 = 12.5e-9"),
    lambda text: text.replace("bus_gain = 0.9", "bus_gain 0.9"),
])
def test_bad_parameter_file_stops_the_run(tmp_path, change):
    with pytest.raises(MeasureError):
        model_sim.staircase(tmp_path, plain(tmp_path, change(PLAIN)), IREF, VRST, [0.9] * 8, [3])


def test_missing_parameter_file_stops_the_run(tmp_path):
    with pytest.raises(MeasureError):
        model_sim.staircase(tmp_path, tmp_path / "absent.params", IREF, VRST, [0.9] * 8, [3])
