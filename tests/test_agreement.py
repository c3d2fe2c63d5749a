"""Fractional codes of the agreement bench"""

import pytest

from scripts import agreement, measure
from scripts.measure import MeasureError

LEVELS = measure.staircase()


def test_fractional_code_rounds_down_to_the_whole_code():
    # a crossing 70.4 counts after release is first taken at edge 71 and latched as count 72: code 255 - (72 - 19)
    assert agreement.fractional_code(70.4, 19) == pytest.approx(202.6)
    assert int(agreement.fractional_code(70.4, 19)) == 255 - (72 - 19)
    # a later crossing is a lower code
    assert agreement.fractional_code(71.4, 19) == pytest.approx(201.6)


def line_codes(offset=0.0, slope=1 / 3.125e-3):
    """Fractional codes of a converter that is exactly linear, by cell of the staircase."""
    return {cell: 100 + offset + (LEVELS[cell] - 0.9) * slope for cell in (0, 3, 7)}


def test_corrected_error_of_a_known_cell():
    assert agreement.corrected_errors(line_codes(), LEVELS, 7, 0)[3] == pytest.approx(0.0, abs=1e-9)
    # cell 3 read 0.4 code high, whatever the gain and offset of the line
    codes = line_codes(offset=5.0, slope=0.97 / 3.125e-3)
    codes[3] += 0.4
    errors = agreement.corrected_errors(codes, LEVELS, 7, 0)
    assert errors[3] == pytest.approx(0.4 / 0.97)
    assert errors[0] == pytest.approx(0.0) and errors[7] == pytest.approx(0.0)
    assert agreement.corrected_errors(codes, LEVELS, 0, 7)[3] == pytest.approx(0.4 / 0.97)


def test_difference_is_the_largest_in_both_orders():
    transistor = {0: 20.1, 3: 125.3, 7: 243.0}
    model = {0: 20.0, 3: 125.9, 7: 242.8}
    assert agreement.difference(transistor, model) == pytest.approx(0.6)
    assert agreement.difference(model, transistor) == pytest.approx(0.6)
    model[7] = 244.0
    assert agreement.difference(transistor, model) == pytest.approx(1.0)


def test_difference_without_a_crossing_fails():
    with pytest.raises(MeasureError):
        agreement.difference({0: 20.1, 3: 125.3}, {0: 20.0, 3: None})
    with pytest.raises(MeasureError):
        agreement.difference({0: 20.1, 3: 125.3}, {0: 20.0})
    with pytest.raises(MeasureError):
        agreement.difference({}, {})
