"""Model parameters from block runs"""

import numpy as np
import pytest

from scripts import model_params
from scripts.measure import MeasureError
from scripts.model_params import ParameterError

RAIL = np.array(model_params.LEVELS)


def test_sampler_fit_recovers_a_known_transfer():
    offset = RAIL - 0.9
    held = 0.9 - 0.016 + 0.97 * offset + 0.01 * offset ** 2
    fitted, residue = model_params.sampler_fit(RAIL, held)
    assert fitted["sampler_pedestal"] == pytest.approx(-0.016, abs=1e-9)
    assert fitted["sampler_gain"] == pytest.approx(0.97, abs=1e-9)
    assert fitted["sampler_quadratic"] == pytest.approx(0.01, abs=1e-8)
    assert residue < 1e-9
    held[3] += 1e-3
    _, residue = model_params.sampler_fit(RAIL, held)
    assert 3e-4 < residue < 1e-3


def test_sampler_fit_needs_paired_finite_levels():
    with pytest.raises(MeasureError):
        model_params.sampler_fit(RAIL, RAIL[:-1])
    with pytest.raises(MeasureError):
        model_params.sampler_fit(RAIL, np.where(RAIL > 1.2, np.nan, RAIL))


def test_bus_fit_recovers_share_and_offset():
    held = RAIL - 0.02
    bus = 1.32 + 0.95 * (held - 1.32) - 0.002
    fitted, residue = model_params.bus_fit(held, bus, 1.32)
    assert fitted["bus_gain"] == pytest.approx(0.95)
    assert fitted["bus_offset"] == pytest.approx(-0.002)
    assert residue < 1e-9
    with pytest.raises(MeasureError):
        model_params.bus_fit(held, 1.32 + 1.9 * (held - 1.32), 1.32)


def test_droop_fit_recovers_rate_and_its_slope():
    start = np.array([0.5, 0.9, 1.3])
    hold_time = np.array([1e-6, 2e-6, 4e-6])
    rate = -10.0 + 50.0 * (start - 0.9)
    fitted = model_params.droop_fit(start, start + rate * hold_time, hold_time)
    assert fitted["hold_droop"] == pytest.approx(-10.0)
    assert fitted["hold_droop_slope"] == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        model_params.droop_fit(start, start, [1e-6, 0.0, 1e-6])


def test_ramp_fit_gives_line_and_departure():
    step, iref, vrst = 10e-9, 5e-6, 1.32
    times = np.arange(300) * step
    bow = 1e-3 * np.sin(np.pi * times / times[-1])
    volts = 1.318 - 3e5 * times + bow
    fitted = model_params.ramp_fit(volts, step, vrst, iref, crossing=times[-1] + step)
    assert fitted["ramp_slope_per_amp"] * iref == pytest.approx(3e5, rel=0.02)
    assert fitted["ramp_table_step"] == pytest.approx(fitted["ramp_slope_per_amp"] * iref * step)
    line = vrst + fitted["ramp_line_offset"] - fitted["ramp_slope_per_amp"] * iref * times
    assert line + np.array(fitted["ramp_departure"]) == pytest.approx(volts, abs=1e-12)
    assert max(fitted["ramp_departure"]) - min(fitted["ramp_departure"]) == pytest.approx(1e-3, rel=0.1)


def test_ramp_table_stops_at_the_crossing():
    step = 10e-9
    volts = 1.318 - 3e5 * np.arange(300) * step
    fitted = model_params.ramp_fit(volts, step, 1.32, 5e-6, crossing=1.5e-6)
    assert len(fitted["ramp_departure"]) == 150
    with pytest.raises(MeasureError):
        model_params.ramp_fit(volts, step, 1.32, 5e-6, crossing=50e-9)
    with pytest.raises(MeasureError):
        model_params.ramp_fit(volts[::-1], step, 1.32, 5e-6, crossing=3e-6)


def test_comparator_delay_counts_the_offset_with_its_sign():
    # A 1 mV offset on a 0.3 mV/ns ramp trips 3.33 ns before the crossing of the bus itself
    slope = 3e5
    fitted = model_params.comparator_fit([1.3, 0.5], [1e-3, 1e-3], [1.25, 0.45], [200e-9, 2800e-9],
                                         [215e-9, 2815e-9], slope)
    assert fitted["comparator_level"] == [1.25, 0.45][::-1]
    assert fitted["comparator_delay"] == pytest.approx([15e-9 + 1e-3 / slope] * 2)
    assert fitted["comparator_offset"] == pytest.approx([1e-3, 1e-3])
    fitted = model_params.comparator_fit([0.5, 1.3], [-1e-3, 1e-3], [0.9, 1.3], [1e-6, 2e-7], [1.01e-6, 2.2e-7], slope)
    assert fitted["comparator_offset"] == pytest.approx([0.0, 1e-3])
    assert fitted["comparator_delay"] == pytest.approx([10e-9, 20e-9 + 1e-3 / slope])
    with pytest.raises(MeasureError):
        model_params.comparator_fit([0.5, 1.3], [0, 0], [0.9, 1.3], [1e-6, 2e-7], [0.9e-6, 2.2e-7], slope)


def test_parameter_file_round_trip(tmp_path):
    values = {"sampler_gain": 0.97613529, "ramp_departure": [1e-4, -2e-4, 3e-4], "comparator_level": [0.5, 1.3],
              "comparator_delay": [1.5e-8, 1.6e-8]}
    path = tmp_path / "model.params"
    model_params.write_parameters(path, values, ["corner tt"])
    text = path.read_text()
    assert text.count("comparator_points = 2") == 1 and "ramp_table_points = 3" in text
    read = model_params.read_parameters(path)
    assert read["sampler_gain"] == pytest.approx(0.97613529)
    assert read["ramp_departure"] == pytest.approx([1e-4, -2e-4, 3e-4])
    assert read["comparator_delay"] == pytest.approx([1.5e-8, 1.6e-8])
    with pytest.raises(ParameterError):
        model_params.write_parameters(path, {"comparator_level": [0.5, 1.3], "comparator_delay": [1e-8]})
    with pytest.raises(ParameterError):
        model_params.write_parameters(path, {"sampler_gain": float("nan")})


@pytest.mark.parametrize("text", [
    "sampler_gain = 0.9x\n",
    "sampler_gain 0.9\n",
    "sampler_gain = 0.9\nsampler_gain = 0.8\n",
    "ramp_table_points = 3\nramp_departure_0 = 0\nramp_departure_2 = 0\n",
    "ramp_departure_0 = 0\n",
])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(text)
    with pytest.raises(ParameterError):
        model_params.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        model_params.read_parameters(tmp_path / "absent.params")


def figures(**changes):
    """A blocks log of an ideal circuit: held = rail - 20 mV, bus share 0.95, a 0.3 mV/ns ramp, 15 ns delay."""
    values, vrst, slope = {}, 1.32, 3e5
    reads = model_params.slots()
    for cell, rail in enumerate(model_params.LEVELS):
        values[f"held{cell}"] = values[f"before{cell}"] = rail - 0.02
        values[f"bus{cell}"] = vrst + 0.95 * (rail - 0.02 - vrst)
        if cell in model_params.RAMP_RUNS:
            release = reads[cell][0] + model_params.RELEASE
            values[f"reset{cell}"] = vrst - 1.7e-3
            values[f"level{cell}"] = values[f"bus{cell}"]
            values[f"cross{cell}"] = release + (vrst - 1.7e-3 - values[f"bus{cell}"]) / slope
            values[f"out{cell}"] = values[f"cross{cell}"] + 15e-9
    for index in range(model_params.table_points()):
        values[f"ramp{index}"] = vrst - 1.7e-3 - slope * index * model_params.TABLE_STEP
    values.update(changes)
    return "\n".join(f"{name} = {value:.9e}" for name, value in values.items()) + "\n"


def test_extract_from_known_logs():
    comparator = "trip0 = 0\ntrip1 = 0\ntrip2 = 0\n"
    values, residues = model_params.extract(figures(), comparator, "sampler_noise_v = 6.4e-05\n", 5e-6, 1.32)
    assert values["sampler_gain"] == pytest.approx(1.0)
    assert values["sampler_pedestal"] == pytest.approx(-0.02)
    assert values["bus_gain"] == pytest.approx(0.95)
    assert values["ramp_slope_per_amp"] * 5e-6 == pytest.approx(3e5)
    assert values["ramp_reset_drop"] == pytest.approx(1.7e-3)
    assert values["comparator_delay"] == pytest.approx([15e-9] * 3)
    assert values["sampler_noise"] == pytest.approx(6.4e-5)
    assert max(residues.values()) < 1e-9


def test_extract_fails_on_a_missing_figure():
    text = "\n".join(line for line in figures().splitlines() if not line.startswith("out4 "))
    with pytest.raises(MeasureError):
        model_params.extract(text, "trip0 = 0\ntrip1 = 0\ntrip2 = 0\n", "sampler_noise_v = 6.4e-05\n", 5e-6, 1.32)
    with pytest.raises(MeasureError):
        model_params.extract(figures(), "trip0 = 0\ntrip1 = 0\n", "sampler_noise_v = 6.4e-05\n", 5e-6, 1.32)
