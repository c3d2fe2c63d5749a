"""Trim figures and conversion timing"""

import pytest

from scripts import decks, measure
from scripts.measure import MeasureError

TRIM_LOG = """
bus_high            =  1.24000e+00
bus_low             =  5.08000e-01
ramp_top            =  1.00000e-06
ramp_bottom         =  3.00000e-06
"""


def test_trim_known_answer():
    # 0.732 V of bus over 0.76 V of rail, and 0.6 V of ramp in 2 us
    iref, gain, slope = decks.trim_result(TRIM_LOG, 5e-6, (1.28, 0.52))
    assert gain == pytest.approx(0.732 / 0.76)
    assert slope == pytest.approx(0.3e6)
    assert iref == pytest.approx(5e-6 * measure.LSB * gain / measure.CLOCK_PERIOD / 0.3e6)


def test_trim_swapped_ramp_times_fail():
    swapped = TRIM_LOG.replace("1.00000e-06", "X").replace("3.00000e-06", "1.00000e-06").replace("X", "3.00000e-06")
    with pytest.raises(MeasureError):
        decks.trim_result(swapped, 5e-6, (1.28, 0.52))


def test_trim_swapped_bus_levels_fail():
    swapped = TRIM_LOG.replace("1.24000e+00", "X").replace("5.08000e-01", "1.24000e+00").replace("X", "5.08000e-01")
    with pytest.raises(MeasureError):
        decks.trim_result(swapped, 5e-6, (1.28, 0.52))


def test_trim_missing_figure_fails():
    with pytest.raises(MeasureError):
        decks.trim_result(TRIM_LOG.replace("ramp_bottom", "ramp_other"), 5e-6, (1.28, 0.52))


def test_cell_time_of_the_logic():
    # 12 ticks before release, 256 codes, a lead of 18 and one reporting tick
    assert decks.cell_time(decks.CONTROL.read_text()) == pytest.approx(2.87e-6)
    text = "parameter int LEAD = 10\n localparam int RAMP_TICK = 12;"
    assert decks.cell_time(text) == pytest.approx(2.79e-6)


def test_cell_time_without_lead_fails():
    with pytest.raises(MeasureError):
        decks.cell_time("localparam int RAMP_TICK = 12;")
