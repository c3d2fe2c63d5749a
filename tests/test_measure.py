"""Conversion figures"""

import pytest

from scripts import measure
from scripts.measure import MeasureError

LOG = """
Doing analysis at TEMP = 27.000000
HOUSNAP_CODE cell=0 code=250 over=0 under=0 time_ns=3490.000
HOUSNAP_CODE cell=3 code=140 over=0 under=0 time_ns=6270.000
HOUSNAP_CODE cell=7 code=8 over=0 under=0 time_ns=9050.000
slope               =  2.950000e+05 from=  1.0e-06
gain                =  9.430000e-01
"""


def test_codes_are_read_by_cell():
    codes = measure.read_codes(LOG)
    assert sorted(codes) == [0, 3, 7]
    assert codes[3]["code"] == 140
    assert not codes[7]["under"]


def test_garbled_code_line_fails():
    with pytest.raises(MeasureError):
        measure.read_codes(LOG.replace("code=140", "code=1x0"))


def test_repeated_cell_fails():
    with pytest.raises(MeasureError):
        measure.read_codes(LOG + "HOUSNAP_CODE cell=3 code=141 over=0 under=0 time_ns=9999.0\n")


def test_figures_are_read():
    figures = measure.read_figures(LOG, ["slope", "gain"])
    assert figures["slope"] == pytest.approx(2.95e5)
    assert figures["gain"] == pytest.approx(0.943)


def test_missing_or_failed_figure_fails():
    with pytest.raises(MeasureError):
        measure.read_figures(LOG, ["slope", "delay"])
    with pytest.raises(MeasureError):
        measure.read_figures(LOG + ".meas tran delay when v(a)=1 failed!\n", ["delay"])


def test_staircase_ends_and_step():
    levels = measure.staircase()
    assert levels[0] == pytest.approx(1.28)
    assert levels[7] == pytest.approx(0.52)
    assert levels[1] - levels[0] == pytest.approx(-0.76 / 7)


def test_exact_codes_give_zero_error():
    levels = measure.staircase()
    codes = {cell: {"code": round((level - 0.5) / measure.LSB), "over": False, "under": False} for cell, level in enumerate(levels)}
    error, volts_per_code = measure.capture_error(codes, levels, 3, 7, 0)
    assert abs(error) < 0.5
    assert volts_per_code == pytest.approx(measure.LSB, rel=0.01)


def test_error_sign_and_size():
    levels = [1.28, 0, 0, 0.9, 0, 0, 0, 0.52]
    codes = {0: {"code": 200}, 3: {"code": 110}, 7: {"code": 10}}
    for entry in codes.values():
        entry.update(over=False, under=False)

    # Codes 0 and 7 span 0.76 V in 190 codes, so code 110 reads 0.52 + 100 * 0.004 = 0.92 V
    error, volts_per_code = measure.capture_error(codes, levels, 3, 7, 0)
    assert volts_per_code == pytest.approx(0.004)
    assert error == pytest.approx(0.02 / measure.LSB)
    codes[3]["code"] = 100
    error, _ = measure.capture_error(codes, levels, 3, 7, 0)
    assert error == pytest.approx(-0.02 / measure.LSB)


def test_flagged_or_absent_cell_fails():
    levels = measure.staircase()
    codes = {0: {"code": 255, "over": True, "under": False}, 3: {"code": 120, "over": False, "under": False},
             7: {"code": 8, "over": False, "under": False}}
    with pytest.raises(MeasureError):
        measure.capture_error(codes, levels, 3, 7, 0)
    del codes[0]
    with pytest.raises(MeasureError):
        measure.capture_error(codes, levels, 3, 7, 0)


def test_equal_correction_codes_fail():
    with pytest.raises(MeasureError):
        measure.two_point(100, 0.5, 100, 1.2)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.5, -1.5, 1.0]) == -1.5
    assert measure.worst([1.0, -1.5, 0.5]) == -1.5
    assert measure.worst([-0.2, 0.7]) == 0.7
    assert measure.worst([0.7, -0.2]) == 0.7
    with pytest.raises(MeasureError):
        measure.worst([])


def codes_of(pairs):
    return {cell: {"code": code, "over": False, "under": False, "time_ns": 0.0} for cell, code in pairs}


def test_short_span_raises_iref_by_as_much():
    # 240 codes over 735 mV is 3.0625 mV a code, a span 2 % short of 800 mV
    levels = measure.staircase(1.28, 0.545)
    codes = codes_of([(0, 250), (7, 10)])
    assert measure.iref_from_codes(5e-6, codes, levels, 7, 0) == pytest.approx(5e-6 / 0.98, rel=1e-9)
    assert measure.iref_from_codes(5e-6, codes, levels, 0, 7) == pytest.approx(5e-6 / 0.98, rel=1e-9)

    # a long span lowers it
    levels = measure.staircase(1.28, 1.28 - 240 * 1.02 * measure.LSB)
    assert measure.iref_from_codes(5e-6, codes, levels, 7, 0) == pytest.approx(5e-6 / 1.02, rel=1e-9)


def test_iref_from_swapped_codes_fails():
    levels = measure.staircase(1.28, 0.545)
    with pytest.raises(MeasureError):
        measure.iref_from_codes(5e-6, codes_of([(0, 10), (7, 250)]), levels, 7, 0)


def test_iref_from_a_flagged_or_missing_cell_fails():
    levels = measure.staircase(1.28, 0.545)
    for flag in ("over", "under"):
        codes = codes_of([(0, 250), (7, 10)])
        codes[0 if flag == "over" else 7][flag] = True
        with pytest.raises(MeasureError):
            measure.iref_from_codes(5e-6, codes, levels, 7, 0)
    with pytest.raises(MeasureError):
        measure.iref_from_codes(5e-6, codes_of([(0, 250)]), levels, 7, 0)
    with pytest.raises(MeasureError):
        measure.iref_from_codes(5e-6, codes_of([(0, 130), (7, 130)]), levels, 7, 0)


def test_reset_from_codes_centres_a_low_window():
    # 3.125 mV a code through cell 0 at code 250: the window is 0.49719 to 1.29719 V, 2.8 mV low
    levels = measure.staircase(1.28, 1.28 - 243 * measure.LSB)
    codes = codes_of([(0, 250), (7, 7)])
    vrst, (low, high) = measure.reset_from_codes(1.32, codes, levels, 7, 0)
    assert low == pytest.approx(1.28 - 250.5 * measure.LSB)
    assert high == pytest.approx(1.28 + 5.5 * measure.LSB)
    assert vrst == pytest.approx(1.32 + 0.9 - (1.28 - 122.5 * measure.LSB))
    assert measure.reset_from_codes(1.32, codes, levels, 0, 7)[0] == pytest.approx(vrst)


def test_reset_from_swapped_or_flagged_codes_fails():
    levels = measure.staircase(1.28, 1.28 - 243 * measure.LSB)
    with pytest.raises(MeasureError):
        measure.reset_from_codes(1.32, codes_of([(0, 7), (7, 250)]), levels, 7, 0)
    codes = codes_of([(0, 250), (7, 7)])
    codes[7]["under"] = True
    with pytest.raises(MeasureError):
        measure.reset_from_codes(1.32, codes, levels, 7, 0)


def test_window_ends_of_a_known_line():
    # 3.125 mV a code with code 0 centred on 0.5 V
    low, high = measure.window_ends((3.125e-3, 0.5))
    assert low == pytest.approx(0.5 - 1.5625e-3)
    assert high == pytest.approx(0.5 + 255.5 * 3.125e-3)


def test_window_ends_from_two_cells_in_either_order():
    line = measure.two_point(250, 1.28, 5, 0.52)
    swapped = measure.two_point(5, 0.52, 250, 1.28)
    assert measure.window_ends(line) == pytest.approx(measure.window_ends(swapped))
    assert measure.window_ends(line)[0] < 0.52 < 1.28 < measure.window_ends(line)[1]


def test_window_ends_of_a_falling_line_fail():
    with pytest.raises(MeasureError):
        measure.window_ends((-3.125e-3, 1.3))


def test_centred_reset_moves_the_window_onto_the_middle():
    # a window 4 mV low needs the reset level 4 mV higher
    assert measure.centred_reset(1.32, 0.496, 1.296) == pytest.approx(1.324)
    assert measure.centred_reset(1.32, 0.500, 1.300) == pytest.approx(1.32)


def test_centred_reset_stops_at_its_floor():
    assert measure.centred_reset(1.32, 0.504, 1.304) == pytest.approx(1.32)
    assert measure.centred_reset(1.33, 0.504, 1.304) == pytest.approx(1.326)


def test_centred_reset_of_swapped_ends_fails():
    with pytest.raises(MeasureError):
        measure.centred_reset(1.32, 1.296, 0.496)


def test_correction_line_refuses_a_flagged_cell():
    # a trim that centred the window on a code clipped at 255 would move the reset level the wrong way
    codes = measure.read_codes(LOG)
    codes[0]["over"] = True
    with pytest.raises(MeasureError):
        measure.correction_line(codes, measure.staircase(), 7, 0)
    codes = measure.read_codes(LOG)
    line = measure.correction_line(codes, measure.staircase(), 7, 0)
    assert line == pytest.approx(measure.two_point(8, 0.52, 250, 1.28))


# a readout of cells 0, 3 and 7: each crossing 10 counts plus the probe's 20 ps after its release
PROBE = 20e-12
RELEASES = {1: 820e-9, 2: 3700e-9, 3: 6580e-9}
CROSSING_LOG = "".join(f"release{index} = {time:.9e}\ncrossing{index} = {time + (10 + index) * 10e-9 + PROBE:.9e}\n"
                       for index, time in RELEASES.items())
CROSSING_CODES = {0: {"time_ns": 1000.0}, 3: {"time_ns": 3900.0}, 7: {"time_ns": 6800.0}}


def test_crossings_pair_with_the_cells_in_order():
    counts = measure.crossing_counts(CROSSING_LOG, [7, 0, 3], PROBE, CROSSING_CODES)
    assert counts == {0: pytest.approx(11.0), 3: pytest.approx(12.0), 7: pytest.approx(13.0)}


def test_crossing_outside_its_conversion_fails():
    # a crossing before its release, one past the next release, and a code before its crossing
    early = CROSSING_LOG.replace(f"crossing2 = {RELEASES[2] + 120e-9 + PROBE:.9e}", f"crossing2 = {RELEASES[2] - 5e-9:.9e}")
    late = CROSSING_LOG.replace(f"crossing1 = {RELEASES[1] + 110e-9 + PROBE:.9e}", f"crossing1 = {RELEASES[2] + 5e-9:.9e}")
    for text in (early, late):
        assert text != CROSSING_LOG
        with pytest.raises(MeasureError):
            measure.crossing_counts(text, [0, 3, 7], PROBE)
    with pytest.raises(MeasureError):
        measure.crossing_counts(CROSSING_LOG, [0, 3, 7], PROBE, {**CROSSING_CODES, 3: {"time_ns": 3750.0}})


def test_missing_or_failed_crossing_fails():
    with pytest.raises(MeasureError):
        measure.crossing_counts(CROSSING_LOG.replace("crossing3", "crossing4"), [0, 3, 7], PROBE)
    with pytest.raises(MeasureError):
        measure.crossing_counts(CROSSING_LOG + ".meas tran crossing3 when v(comp_probe)=0.6 rise=3 failed!\n", [0, 3, 7], PROBE)
    with pytest.raises(MeasureError):
        measure.crossing_counts(CROSSING_LOG, [0, 3, 7], PROBE, {0: {"time_ns": 1000.0}})


def test_readout_time_known_answer():
    log = "readout_begin       =  7.10000e-07\nreadout_end         =  1.38100e-05\n"
    assert measure.readout_time(log) == pytest.approx(13.1e-6)


def test_readout_time_swapped_edges_fail():
    log = "readout_begin       =  1.38100e-05\nreadout_end         =  7.10000e-07\n"
    with pytest.raises(MeasureError):
        measure.readout_time(log)


def test_readout_time_without_its_end_fails():
    with pytest.raises(MeasureError):
        measure.readout_time("readout_begin       =  7.10000e-07\n")
    with pytest.raises(MeasureError):
        measure.readout_time("readout_begin       =  7.10000e-07\nreadout_end = failed\n")
