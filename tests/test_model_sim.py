"""Real-number model in Icarus"""

import pytest

from scripts import measure, model_sim, spice, transfer
from scripts.measure import MeasureError

# Eight samplers of unit gain that hold 0.5 ns after their phase falls, a bus share of 0.9 from the reset level, a
# straight ramp of 0.3 mV/ns at 1 uA that starts 1 mV below the reset level, and a comparator with no offset and
# 12.5 ns of delay.
PLAIN = """# plain blocks
vddh = 3.3
vddl = 1.2
sampler_cells = 8
sampler_offset_0 = 0
sampler_offset_1 = 0
sampler_offset_2 = 0
sampler_offset_3 = 0
sampler_offset_4 = 0
sampler_offset_5 = 0
sampler_offset_6 = 0
sampler_offset_7 = 0
sampler_gain_0 = 1
sampler_gain_1 = 1
sampler_gain_2 = 1
sampler_gain_3 = 1
sampler_gain_4 = 1
sampler_gain_5 = 1
sampler_gain_6 = 1
sampler_gain_7 = 1
sampler_aperture_0 = 0.5e-9
sampler_aperture_1 = 0.5e-9
sampler_aperture_2 = 0.5e-9
sampler_aperture_3 = 0.5e-9
sampler_aperture_4 = 0.5e-9
sampler_aperture_5 = 0.5e-9
sampler_aperture_6 = 0.5e-9
sampler_aperture_7 = 0.5e-9
sampler_feedthrough_0 = 0
sampler_feedthrough_1 = 0
sampler_feedthrough_2 = 0
sampler_feedthrough_3 = 0
sampler_feedthrough_4 = 0
sampler_feedthrough_5 = 0
sampler_feedthrough_6 = 0
sampler_feedthrough_7 = 0
sampler_table_start = 0.5
sampler_table_step = 0.4
sampler_table_points = 3
sampler_departure_0 = 0
sampler_departure_1 = 0
sampler_departure_2 = 0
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
    assert codes[3] == {"code": 185, "over": False, "under": False, "counts": pytest.approx(87.917, abs=1e-3)}


def test_flag_beyond_each_end(tmp_path):
    # 1.35 V shares above the ramp's start; 0.30 V shares to 0.40 V, which the ramp reaches after the last count
    levels = [1.35, 1.10, 1.05, 1.01, 0.90, 0.80, 0.70, 0.30]
    codes = model_sim.staircase(tmp_path, plain(tmp_path), IREF, VRST, levels, [0, 7])
    assert codes[0] == {"code": 255, "over": True, "under": False, "counts": None}
    assert codes[7] == {"code": 0, "over": False, "under": True, "counts": None}


def test_staircase_matches_the_expected_codes_with_the_typical_file(tmp_path):
    typical = spice.ROOT / "model" / "housnap_tt.params"
    text = model_sim.run(tmp_path, "typical", {"mode": "staircase", "housnap_params": typical, "iref": "5.0974e-6",
                                               "vrst": "1.32156", "mask": 255,
                                               **{f"level{cell}": f"{volts:.6f}" for cell, volts in enumerate(measure.staircase())}})
    conversions = transfer.read_conversions(text)
    assert sorted(cell for _, cell, _, _ in conversions) == list(range(8))
    codes = [code for _, _, code, _ in conversions]
    assert codes == sorted(codes, reverse=True) and 240 < codes[0] <= 255 and 0 <= codes[-1] < 15
    for _, _, code, expected in conversions:
        assert abs(code - expected) <= 1


def changed(text, **values):
    """The plain file with some of its lines given other values."""
    for name, value in values.items():
        assert f"\n{name} = " in text
        text = "\n".join(f"{name} = {value}" if line.startswith(f"{name} = ") else line for line in text.splitlines()) + "\n"
    return text


def crossing(tmp_path, text, levels=(1.20, 1.10, 1.05, 1.01, 0.90, 0.80, 0.70, 0.60), cell=3):
    return model_sim.staircase(tmp_path, plain(tmp_path, text), IREF, VRST, list(levels), [cell])[cell]["counts"]


def test_cell_offset_gain_and_departure_move_the_crossing(tmp_path):
    # 3 mV more on cell 3 shares 2.7 mV more onto the bus, which the ramp reaches 9 ns sooner
    base = crossing(tmp_path, PLAIN)
    assert crossing(tmp_path, changed(PLAIN, sampler_offset_3=3e-3)) == pytest.approx(base - 0.9, abs=1e-3)
    assert crossing(tmp_path, changed(PLAIN, sampler_offset_2=3e-3)) == pytest.approx(base, abs=1e-3)
    # a gain of 1.01 holds 1.1 mV more at 1.01 V, 0.11 V above the centre
    assert crossing(tmp_path, changed(PLAIN, sampler_gain_3=1.01)) == pytest.approx(base - 0.33, abs=1e-3)
    # 3 mV of departure at 0.9 V is 2.175 mV at 1.01 V, interpolated towards 1.3 V
    assert crossing(tmp_path, changed(PLAIN, sampler_departure_1=3e-3)) == pytest.approx(base - 0.6525, abs=1e-3)


def test_aperture_takes_the_level_after_the_phase_edge(tmp_path):
    # the bench moves the rail 1.1 ns after each phase edge, so a 1.5 ns aperture holds the next cell's level
    later = crossing(tmp_path, PLAIN, levels=(1.20, 1.10, 1.05, 0.90, 1.01, 0.80, 0.70, 0.60))
    assert crossing(tmp_path, changed(PLAIN, sampler_aperture_3=1.5e-9),
                    levels=(1.20, 1.10, 1.05, 1.01, 0.90, 0.80, 0.70, 0.60)) == pytest.approx(later, abs=1e-3)
    assert crossing(tmp_path, changed(PLAIN, sampler_aperture_3=0.9e-9)) == pytest.approx(crossing(tmp_path, PLAIN), abs=1e-3)


def test_feedthrough_follows_the_later_rail(tmp_path):
    # 1 % of the rail's fall from 1.01 V to 0.60 V after cell 3 holds is 4.1 mV less, 12.3 ns later
    base = crossing(tmp_path, PLAIN)
    assert crossing(tmp_path, changed(PLAIN, sampler_feedthrough_3=0.01)) == pytest.approx(base + 1.23, abs=1e-3)
    assert crossing(tmp_path, changed(PLAIN, sampler_feedthrough_3=-0.01)) == pytest.approx(base - 1.23, abs=1e-3)
    # the last cell sees no later move
    assert crossing(tmp_path, changed(PLAIN, sampler_feedthrough_7=0.01), cell=7) == pytest.approx(
        crossing(tmp_path, PLAIN, cell=7), abs=1e-3)


def test_sweep_crosses_both_flags(tmp_path):
    conversions = model_sim.sweep(tmp_path, plain(tmp_path), IREF, VRST, measure.LSB)
    codes = [code for _, _, code, _ in conversions]
    assert codes[0] == transfer.UNDER and codes[-1] == transfer.OVER
    assert transfer.codes_found(codes) > 200


@pytest.mark.parametrize("change", [
    lambda text: text + "sampler_gian_3 = 1\n",
    lambda text: text.replace("bus_gain = 0.9", "bus_gain = 0.9x"),
    lambda text: text.replace("ramp_departure_1 = 0\n", ""),
    lambda text: text.replace("comparator_delay_1 = 12.5e-9", "comparator_delay_2 = 12.5e-9"),
    lambda text: text.replace("bus_gain = 0.9", "bus_gain 0.9"),
    lambda text: text + "bus_gain = 0.8\n",
    lambda text: text + "sampler_departure_3 = 0\n",
    lambda text: text.replace("sampler_cells = 8", "sampler_cells = 7"),
    lambda text: text.replace("sampler_aperture_5 = 0.5e-9", "sampler_aperture_5 = -0.5e-9"),
])
def test_bad_parameter_file_stops_the_run(tmp_path, change):
    with pytest.raises(MeasureError):
        model_sim.staircase(tmp_path, plain(tmp_path, change(PLAIN)), IREF, VRST, [0.9] * 8, [3])


@pytest.mark.parametrize("name", ["bus_gain", "sampler_aperture_4", "sampler_cells", "sampler_table_step", "vddh",
                                  "comparator_points"])
def test_a_file_without_a_parameter_stops_the_run(tmp_path, name):
    text = "".join(line + "\n" for line in PLAIN.splitlines() if not line.startswith(f"{name} = "))
    assert text != PLAIN
    with pytest.raises(MeasureError):
        model_sim.staircase(tmp_path, plain(tmp_path, text), IREF, VRST, [0.9] * 8, [3])


def test_missing_parameter_file_stops_the_run(tmp_path):
    with pytest.raises(MeasureError):
        model_sim.staircase(tmp_path, tmp_path / "absent.params", IREF, VRST, [0.9] * 8, [3])


def test_a_run_without_a_parameter_file_stops(tmp_path):
    with pytest.raises(MeasureError):
        model_sim.run(tmp_path, "none", {"mode": "staircase", "iref": "1e-6", "vrst": "1.3", "mask": 8,
                                         **{f"level{cell}": "0.9" for cell in range(8)}})
