"""Tracking post script"""

import numpy as np
import pytest

from scripts import post_track
from scripts.post_track import TrackError


def make_log(runs):
    lines = ["Doing analysis at TEMP = 27.000000"]
    for run, rows in runs.items():
        for supply, rail, held in rows:
            lines.append(f"track_sample {run} {supply} {rail} {held}")
    return "\n".join(lines) + "\n"


def staircase(supply, pedestal=-0.03, bump=0.0):
    rail = 0.5 + 0.05 * np.arange(17)
    held = 0.99 * rail + pedestal
    held[8] += bump
    return [(supply, r, h) for r, h in zip(rail, held)]


def test_known_bend():
    # Least-squares line through (0, 0), (1, 0), (2, 3 mV) leaves 0.5, -1 and 0.5 mV
    assert post_track.nonlinearity_mv([0.0, 1.0, 2.0], [0.0, 0.0, 3e-3]) == pytest.approx(1.0)


def test_straight_line_and_gain_are_not_nonlinearity():
    rail = np.linspace(0.5, 1.3, 17)
    assert post_track.nonlinearity_mv(rail, 0.97 * rail - 0.025) < 1e-9


def test_bump_of_either_sign():
    for bump in (2e-3, -2e-3):
        log = make_log({0: staircase(3.3, bump=bump), 1: staircase(3.0), 2: staircase(3.6)})
        figures = post_track.evaluate(log)
        # A bump at the middle level lifts the fitted line by a 17th of itself
        assert figures["nonlinearity_mv"] == pytest.approx(2.0 * 16 / 17, rel=1e-6)


def test_pedestal_slope_known_value_and_sign():
    log = make_log({0: staircase(3.3), 1: staircase(3.0, pedestal=-0.030), 2: staircase(3.6, pedestal=-0.0306)})
    assert post_track.evaluate(log)["pedestal_slope_mv_per_v"] == pytest.approx(-1.0)


def test_pedestal_slope_worst_in_both_orders():
    low = [(3.0, 0.5, 0.47), (3.0, 0.9, 0.87)]
    high = [(3.6, 0.5, 0.4706), (3.6, 0.9, 0.8688)]
    assert post_track.pedestal_slope_mv_per_v(low, high) == pytest.approx(-2.0)
    assert post_track.pedestal_slope_mv_per_v(low[::-1], high[::-1]) == pytest.approx(-2.0)
    assert post_track.pedestal_slope_mv_per_v(high, low) == pytest.approx(-2.0)


def test_missing_run_fails():
    with pytest.raises(TrackError):
        post_track.evaluate(make_log({0: staircase(3.3), 1: staircase(3.0)}))


def test_short_run_fails():
    with pytest.raises(TrackError):
        post_track.evaluate(make_log({0: staircase(3.3)[:16], 1: staircase(3.0), 2: staircase(3.6)}))


def test_garbled_line_fails():
    log = make_log({0: staircase(3.3), 1: staircase(3.0), 2: staircase(3.6)})
    with pytest.raises(TrackError):
        post_track.evaluate(log.replace("track_sample 0 3.3 0.5 ", "track_sample 0 3.3 0.5x ", 1))
    with pytest.raises(TrackError):
        post_track.evaluate(log + "track_sample 0 3.3 nan\n")


def test_equal_supplies_fail():
    with pytest.raises(TrackError):
        post_track.evaluate(make_log({0: staircase(3.3), 1: staircase(3.0), 2: staircase(3.0)}))


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_track.main() == 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    log = make_log({0: staircase(3.3, bump=1e-3), 1: staircase(3.0), 2: staircase(3.6)})
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_track.main() == 0
    printed = capsys.readouterr().out
    assert "nonlinearity_mv = 0.941176" in printed
    assert "pedestal_slope_mv_per_v = 0" in printed
