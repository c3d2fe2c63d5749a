"""Model parameters from block runs"""

import numpy as np
import pytest

from scripts import aperture, decks, model_params
from scripts.measure import MeasureError
from scripts.model_params import ParameterError

RAIL = np.array(model_params.LEVELS)


DEPARTURE = np.array(model_params.DEPARTURE_LEVELS)
BOW = 2e-3 * (DEPARTURE - 0.9) ** 2
OFFSETS = np.array([-15.4, -15.3, -15.6, -15.0, -15.5, -15.2, -15.8, -16.1]) * 1e-3
GAINS = np.array([0.977, 0.978, 0.976, 0.979, 0.977, 0.975, 0.978, 0.980])


def test_departure_fit_recovers_a_known_bow():
    held = 0.5 + 0.97 * DEPARTURE + BOW
    table = model_params.departure_fit(DEPARTURE, held)
    line = held - np.array(table["sampler_departure"])
    assert np.ptp(np.diff(line) / 0.05) < 1e-9
    assert table["sampler_table_start"] == pytest.approx(0.5)
    assert table["sampler_table_step"] == pytest.approx(0.05)
    # the bow of 0.32 mV from middle to ends, not half or twice that
    assert table["sampler_departure"][0] - table["sampler_departure"][8] == pytest.approx(0.32e-3, rel=1e-6)
    assert model_params.departure_at(table, 0.925) == pytest.approx(
        (table["sampler_departure"][8] + table["sampler_departure"][9]) / 2)
    assert model_params.departure_at(table, 0.3) == pytest.approx(table["sampler_departure"][0])


def test_departure_fit_refuses_bad_levels():
    held = 0.5 + 0.97 * DEPARTURE
    with pytest.raises(MeasureError):
        model_params.departure_fit(DEPARTURE[::-1], held)
    with pytest.raises(MeasureError):
        model_params.departure_fit(np.append(DEPARTURE[:-1], 1.4), held)
    with pytest.raises(MeasureError):
        model_params.departure_fit(DEPARTURE, held[:-1])
    with pytest.raises(MeasureError):
        model_params.departure_fit(DEPARTURE, np.where(DEPARTURE > 1.2, np.nan, held))
    with pytest.raises(MeasureError):
        model_params.departure_fit(DEPARTURE, 2.0 * DEPARTURE)


def table_of(bow=BOW):
    return {"sampler_table_start": 0.5, "sampler_table_step": 0.05, "sampler_departure": list(bow)}


def held_at(volts, offsets=OFFSETS, gains=GAINS, bow=BOW):
    """Held values of the eight cells at the rail levels volts, one for each cell or one for all."""
    return 0.9 + offsets + gains * (np.asarray(volts) - 0.9) + np.interp(volts, DEPARTURE, bow)


def test_cell_fit_recovers_each_cell():
    fitted = model_params.cell_fit((0.6, 1.2), [held_at(0.6), held_at(1.2)], table_of())
    assert fitted["sampler_offset"] == pytest.approx(OFFSETS, abs=1e-9)
    assert fitted["sampler_gain"] == pytest.approx(GAINS, abs=1e-9)
    # the same runs given in the other order
    swapped = model_params.cell_fit((1.2, 0.6), [held_at(1.2), held_at(0.6)], table_of())
    assert swapped["sampler_offset"] == pytest.approx(OFFSETS, abs=1e-9)
    values = {**table_of(), **fitted}
    assert model_params.held_model(values, np.full(8, 0.75)) == pytest.approx(held_at(0.75), abs=1e-9)


def test_cell_fit_counts_the_departure():
    # without the table the bow at 0.6 and 1.2 V goes into each offset
    fitted = model_params.cell_fit((0.6, 1.2), [held_at(0.6), held_at(1.2)], table_of(np.zeros(17)))
    assert fitted["sampler_offset"][0] == pytest.approx(OFFSETS[0] + 2e-3 * 0.09, abs=1e-9)


def test_cell_fit_refuses_bad_runs():
    with pytest.raises(MeasureError):
        model_params.cell_fit((0.6, 0.65), [held_at(0.6), held_at(0.65)], table_of())
    with pytest.raises(MeasureError):
        model_params.cell_fit((0.6, 1.2), [held_at(0.6)[:7], held_at(1.2)[:7]], table_of())
    with pytest.raises(MeasureError):
        model_params.cell_fit((0.6, 1.2), [held_at(0.6), held_at(0.6) + 0.1 * 0.6], table_of())
    with pytest.raises(MeasureError):
        model_params.cell_fit((0.6, 1.2), [held_at(0.6), np.where(GAINS > 0.979, np.nan, held_at(1.2))], table_of())


FEEDTHROUGH = np.array([1.6, 1.7, 1.8, 1.7, 1.8, 1.8, 2.1, 1.8]) * 1e-3


def test_feedthrough_fit_recovers_each_share():
    sampled = np.array([np.linspace(0.57, 1.2, 8), np.linspace(1.15, 0.52, 8)])
    final = np.array([np.full(8, 1.25), np.full(8, 0.50)])
    expected = np.array([held_at(row) for row in sampled])
    settled = expected + FEEDTHROUGH * (final - sampled)
    assert model_params.feedthrough_fit(sampled, final, settled, expected) == pytest.approx(FEEDTHROUGH, rel=1e-9)
    # a sign turned round comes back turned round, not as the share
    flipped = expected - FEEDTHROUGH * (final - sampled)
    assert model_params.feedthrough_fit(sampled, final, flipped, expected) == pytest.approx(-FEEDTHROUGH, rel=1e-9)


def test_feedthrough_fit_refuses_bad_runs():
    sampled = np.array([np.linspace(0.57, 1.2, 8), np.linspace(1.15, 0.52, 8)])
    expected = np.array([held_at(row) for row in sampled])
    with pytest.raises(MeasureError):
        model_params.feedthrough_fit(sampled, sampled, expected, expected)
    with pytest.raises(MeasureError):
        model_params.feedthrough_fit(sampled[:, :7], sampled[:, :7] + 0.1, expected[:, :7], expected[:, :7])
    with pytest.raises(MeasureError):
        model_params.feedthrough_fit(sampled, sampled + 0.1, np.where(expected > 1.1, np.nan, expected), expected)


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
    values = {"bus_gain": 0.97613529, "sampler_gain": list(GAINS), "sampler_offset": list(OFFSETS),
              "ramp_departure": [1e-4, -2e-4, 3e-4], "comparator_level": [0.5, 1.3], "comparator_delay": [1.5e-8, 1.6e-8]}
    path = tmp_path / "model.params"
    model_params.write_parameters(path, values, ["corner tt"])
    text = path.read_text()
    assert text.count("comparator_points = 2") == 1 and "ramp_table_points = 3" in text
    assert text.count("sampler_cells = 8") == 1 and "sampler_gain_7 = 0.98\n" in text
    read = model_params.read_parameters(path)
    assert read["bus_gain"] == pytest.approx(0.97613529)
    assert read["sampler_gain"] == pytest.approx(GAINS)
    assert read["ramp_departure"] == pytest.approx([1e-4, -2e-4, 3e-4])
    assert read["comparator_delay"] == pytest.approx([1.5e-8, 1.6e-8])
    with pytest.raises(ParameterError):
        model_params.write_parameters(path, {"comparator_level": [0.5, 1.3], "comparator_delay": [1e-8]})
    with pytest.raises(ParameterError):
        model_params.write_parameters(path, {"sampler_gain": list(GAINS), "sampler_offset": list(OFFSETS[:7])})
    with pytest.raises(ParameterError):
        model_params.write_parameters(path, {"bus_gain": float("nan")})
    with pytest.raises(ParameterError):
        model_params.write_parameters(path, {"bus_gains": [0.9, 0.9]})


@pytest.mark.parametrize("text", [
    "bus_gain = 0.9x\n",
    "bus_gain 0.9\n",
    "bus_gain = 0.9\nbus_gain = 0.8\n",
    "ramp_table_points = 3\nramp_departure_0 = 0\nramp_departure_2 = 0\n",
    "ramp_departure_0 = 0\n",
    "sampler_cells = 2\nsampler_gain_0 = 1\nsampler_gain_1 = 1\nsampler_gain_2 = 1\n",
    "bus_gains_points = 1\nbus_gains_0 = 1\n",
])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(text)
    with pytest.raises(ParameterError):
        model_params.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        model_params.read_parameters(tmp_path / "absent.params")


APERTURE = np.array([434, 433, 433, 434, 435, 435, 455, 475]) * 1e-12
RUNS = {"rising": aperture.SLEW, "falling": -aperture.SLEW, "static_low": aperture.STATIC[0],
        "static_high": aperture.STATIC[1]}


def sampler_logs(feedthrough=FEEDTHROUGH, delays=APERTURE):
    """The four bursts of cells that sample at known instants, read early on a plain line and settled on the model."""
    falls = np.array(aperture.samples()) + 50e-12
    logs = {}
    for run, rail in RUNS.items():
        if run.startswith("static"):
            sampled, final = np.full(8, rail), np.full(8, rail)
        else:
            times, levels = zip(*aperture.slewing(rail))
            sampled, final = np.interp(falls + delays, times, levels), np.full(8, levels[-1])
        early = 0.9 + OFFSETS - 0.03 + GAINS * (sampled - 0.9)
        settled = held_at(sampled) + feedthrough * (final - sampled)
        logs[run] = "".join(f"held{k} = {early[k]:.12e}\nfall{k} = {falls[k]:.12e}\nsettled{k} = {settled[k]:.12e}\n"
                            for k in range(8))
    return logs


def departure_log():
    held = 0.5 + 0.97 * DEPARTURE + BOW
    return "".join(f"sampled{index} = {volts:.12e}\n" for index, volts in enumerate(held))


def test_sampler_parameters_from_known_bursts():
    values = model_params.sampler_parameters(sampler_logs(), departure_log())
    assert values["sampler_aperture"] == pytest.approx(APERTURE, abs=0.01e-12)
    assert values["sampler_feedthrough"] == pytest.approx(FEEDTHROUGH, rel=1e-4)
    for volts in (0.55, 0.9, 1.27):
        assert model_params.held_model(values, np.full(8, volts)) == pytest.approx(held_at(volts), abs=1e-8)
    # a feedthrough of the other sign comes back with it
    values = model_params.sampler_parameters(sampler_logs(-FEEDTHROUGH), departure_log())
    assert values["sampler_feedthrough"] == pytest.approx(-FEEDTHROUGH, rel=1e-4)


def test_sampler_parameters_with_swapped_or_missing_runs_fail():
    logs = sampler_logs()
    swapped = {**logs, "rising": logs["falling"], "falling": logs["rising"]}
    values = model_params.sampler_parameters(swapped, departure_log())
    assert values["sampler_aperture"][0] != pytest.approx(APERTURE[0], abs=20e-12)
    with pytest.raises(MeasureError):
        model_params.sampler_parameters({**logs, "static_high": logs["static_high"].replace("settled3", "other3")},
                                        departure_log())
    with pytest.raises(MeasureError):
        model_params.sampler_parameters(logs, departure_log().replace("sampled16", "sampled17"))
    with pytest.raises(MeasureError):
        model_params.sampler_parameters({run: log for run, log in logs.items() if run != "falling"}, departure_log())


def figures(**changes):
    """A blocks log of an ideal circuit: held on the sampler model, bus share 0.95, a 0.3 mV/ns ramp, 15 ns delay."""
    values, vrst, slope = {}, 1.32, 3e5
    reads = model_params.slots()
    levels = np.array(model_params.LEVELS)
    held = held_at(levels) + FEEDTHROUGH * (levels[-1] - levels)
    for cell in range(8):
        values[f"held{cell}"] = values[f"before{cell}"] = held[cell]
        values[f"bus{cell}"] = vrst + 0.95 * (held[cell] - vrst)
        if cell in model_params.RAMP_RUNS:
            release = reads[cell][0] + model_params.RELEASE
            values[f"reset{cell}"] = vrst - 1.7e-3
            values[f"level{cell}"] = values[f"bus{cell}"]
            values[f"cross{cell}"] = release + (vrst - 1.7e-3 - values[f"bus{cell}"]) / slope
            values[f"out{cell}"] = values[f"cross{cell}"] + 15e-9
    for index in range(model_params.table_points()):
        values[f"ramp{index}"] = vrst - 1.7e-3 - slope * index * model_params.TABLE_STEP
    values.update(changes)
    return "\n".join(f"{name} = {value:.12e}" for name, value in values.items()) + "\n"


COMPARATOR_LOG = "trip0 = 0\ntrip1 = 0\ntrip2 = 0\n"
NOISE_LOG = "sampler_noise_v = 6.4e-05\n"


def test_extract_from_known_logs():
    values, residues = model_params.extract(figures(), COMPARATOR_LOG, NOISE_LOG, sampler_logs(), departure_log(), 5e-6, 1.32)
    assert values["sampler_gain"] == pytest.approx(GAINS, abs=0.02)
    assert values["bus_gain"] == pytest.approx(0.95)
    assert values["ramp_slope_per_amp"] * 5e-6 == pytest.approx(3e5)
    assert values["ramp_reset_drop"] == pytest.approx(1.7e-3)
    assert values["comparator_delay"] == pytest.approx([15e-9] * 3)
    assert values["sampler_noise"] == pytest.approx(6.4e-5)
    assert residues["bus"] < 1e-9
    # the staircase's levels inside the departure table agree with the sampler's model
    assert np.max(np.abs(residues["staircase"][1:7])) < 1e-8


def test_extract_fails_on_a_missing_figure():
    text = "\n".join(line for line in figures().splitlines() if not line.startswith("out4 "))
    with pytest.raises(MeasureError):
        model_params.extract(text, COMPARATOR_LOG, NOISE_LOG, sampler_logs(), departure_log(), 5e-6, 1.32)
    with pytest.raises(MeasureError):
        model_params.extract(figures(), "trip0 = 0\ntrip1 = 0\n", NOISE_LOG, sampler_logs(), departure_log(), 5e-6, 1.32)


def test_departure_run_reads_each_level_before_the_rail_moves():
    text = model_params.departure_top(3.3, 1.2)
    samples = model_params.departure_samples()
    assert text.count(f"v(xdut.xarray.hold{model_params.DEPARTURE_CELL})") == len(model_params.DEPARTURE_LEVELS)
    assert samples[1] - samples[0] - decks.PHASE_WIDTH > model_params.DEPARTURE_MOVE + decks.EDGE
    assert model_params.DEPARTURE_MOVE > model_params.DEPARTURE_READ
    assert samples[0] - decks.PHASE_WIDTH > decks.SUPPLY_RAMP[1]


def test_committed_parameter_file_says_where_it_came_from():
    path = model_params.Path(__file__).resolve().parent.parent / "model" / "housnap_tt.params"
    head = path.read_text().splitlines()[:4]
    assert head[0] == f"# {model_params.TITLE}, written by scripts/model_params.py"
    assert "make model-params" in head[1] and "corner tt" in head[2]
    assert "IREF" in head[3] and "reset level 1.32 V" in head[3]
    values = model_params.read_parameters(path)
    assert len(values["sampler_gain"]) == 8 and len(values["sampler_aperture"]) == 8
