"""Datasheet readers"""

import pytest

from scripts import datasheet_plots, measure

PRINTED = "\n".join([f"aperture_cell{k}_ps = {500 + k}.0" for k in range(8)] + ["aperture_mean_ps = 503.5",
                                                                               "aperture_spread_ps = 7.0"])


def test_aperture_figures_are_read():
    figures = datasheet_plots.read_aperture("running rising\n" + PRINTED)
    assert figures["aperture_cell3_ps"] == 503.0
    assert figures["aperture_spread_ps"] == 7.0


def test_missing_or_garbled_aperture_fails():
    with pytest.raises(measure.MeasureError):
        datasheet_plots.read_aperture(PRINTED.replace("aperture_cell5_ps", "cell5"))
    with pytest.raises(measure.MeasureError):
        datasheet_plots.read_aperture(PRINTED.replace("= 507.0", "= nan?"))


def test_settling_table_is_read(tmp_path):
    path = tmp_path / "settling.csv"
    path.write_text("time_after_step_s,rail_v,hold_v\n0,1.1,1.1\n1e-9,1.3,1.29\n")
    time, rail, hold = datasheet_plots.read_settling(path)
    assert time == [0.0, 1e-9] and rail == [1.1, 1.3] and hold == [1.1, 1.29]


def test_empty_or_garbled_settling_fails(tmp_path):
    path = tmp_path / "settling.csv"
    path.write_text("time_after_step_s,rail_v,hold_v\n")
    with pytest.raises(measure.MeasureError):
        datasheet_plots.read_settling(path)
    path.write_text("time,rail\n0,1\n")
    with pytest.raises(measure.MeasureError):
        datasheet_plots.read_settling(path)
