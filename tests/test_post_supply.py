"""Supply post script of the ramp and comparator benches"""

import pytest

from scripts import post_supply
from scripts.post_supply import SupplyError


def ramp_log(levels):
    lines = ["Doing analysis at TEMP = 27.000000", "inl_mv = 0.12"]
    lines += [f"ramp_supply {supply} {level}" for supply, level in levels]
    return "\n".join(lines) + "\n"


def comparator_log(trips):
    lines = ["delay_change_ns = 0.17"]
    for supply, high, low in trips:
        lines.append(f"comparator_supply {supply} 1.3 {high}")
        lines.append(f"comparator_supply {supply} 0.5 {low}")
    return "\n".join(lines) + "\n"


def test_ramp_shift_known_value_and_sign():
    figures, others = post_supply.ramp_figures(ramp_log([(3.3, 0.9803), (3.0, 0.9800), (3.6, 0.9807)]))
    assert figures["ramp_shift_mv"] == pytest.approx(0.7)
    assert figures["ramp_level_3v0_v"] == pytest.approx(0.9800)
    assert figures["ramp_level_3v3_v"] == pytest.approx(0.9803)
    assert figures["ramp_level_3v6_v"] == pytest.approx(0.9807)
    assert others == []
    falling, _ = post_supply.ramp_figures(ramp_log([(3.0, 0.9807), (3.3, 0.9803), (3.6, 0.9800)]))
    assert falling["ramp_shift_mv"] == pytest.approx(-0.7)


def test_ramp_corner_off_the_supply_points_is_left_out():
    log = ramp_log([(3.15, 0.5), (3.0, 0.9800), (3.3, 0.9803), (3.6, 0.9802)])
    figures, others = post_supply.ramp_figures(log)
    assert figures["ramp_shift_mv"] == pytest.approx(0.2)
    assert others == [3.15]


def test_ramp_missing_or_repeated_supply_fails():
    with pytest.raises(SupplyError):
        post_supply.ramp_figures(ramp_log([(3.0, 0.98), (3.3, 0.98)]))
    with pytest.raises(SupplyError):
        post_supply.ramp_figures(ramp_log([(3.0, 0.98), (3.3, 0.98), (3.6, 0.98), (3.6, 0.97)]))
    with pytest.raises(SupplyError):
        post_supply.ramp_figures("no supply lines\n")


def test_ramp_garbled_line_fails():
    log = ramp_log([(3.0, 0.98), (3.3, 0.98), (3.6, 0.98)])
    for garbled in (log.replace("ramp_supply 3.6 0.98", "ramp_supply 3.6 "),
                    log.replace("ramp_supply 3.6 0.98", "ramp_supply 3.6 0.98x"),
                    log.replace("ramp_supply 3.6 0.98", "ramp_supply 3.6 nan"),
                    log.replace("ramp_supply 3.6 0.98", "ramp_supply 3.6 0.98 0.1")):
        with pytest.raises(SupplyError):
            post_supply.ramp_figures(garbled)


def test_comparator_trip_known_values():
    log = comparator_log([(3.0, -3.015, -2.975), (3.3, -3.010, -2.965), (3.6, -2.992, -2.958)])
    figures, _ = post_supply.comparator_figures(log)
    assert figures["trip_high_3v3_mv"] == pytest.approx(-3.010)
    assert figures["trip_low_3v0_mv"] == pytest.approx(-2.975)
    assert figures["trip_shift_high_mv"] == pytest.approx(0.023)
    assert figures["trip_shift_low_mv"] == pytest.approx(0.017)
    assert figures["comparator_trip_shift_mv"] == pytest.approx(0.023)


def test_comparator_keeps_the_larger_shift_with_its_sign_in_both_orders():
    # high moves +0.05 mV and low -0.08 mV, then the other way round
    first = comparator_log([(3.0, -3.00, -3.00), (3.3, -3.00, -3.00), (3.6, -2.95, -3.08)])
    second = comparator_log([(3.0, -3.00, -3.00), (3.3, -3.00, -3.00), (3.6, -3.08, -2.95)])
    assert post_supply.comparator_figures(first)[0]["comparator_trip_shift_mv"] == pytest.approx(-0.08)
    assert post_supply.comparator_figures(second)[0]["comparator_trip_shift_mv"] == pytest.approx(-0.08)
    rising = comparator_log([(3.0, -3.00, -3.00), (3.3, -3.00, -3.00), (3.6, -2.92, -3.05)])
    assert post_supply.comparator_figures(rising)[0]["comparator_trip_shift_mv"] == pytest.approx(0.08)


def test_comparator_cases_are_paired_by_bus_level_not_by_order():
    log = comparator_log([(3.0, -3.0, -2.9), (3.3, -3.0, -2.9), (3.6, -3.0, -2.8)])
    lines = log.splitlines()
    # print the 3.6 V cases low first
    lines[-2], lines[-1] = lines[-1], lines[-2]
    figures, _ = post_supply.comparator_figures("\n".join(lines))
    assert figures["trip_shift_low_mv"] == pytest.approx(0.1)
    assert figures["trip_shift_high_mv"] == pytest.approx(0.0)


def test_comparator_missing_case_fails():
    log = comparator_log([(3.0, -3.0, -2.9), (3.3, -3.0, -2.9), (3.6, -3.0, -2.8)])
    with pytest.raises(SupplyError):
        post_supply.comparator_figures(log.replace("comparator_supply 3.6 0.5 -2.8\n", ""))
    with pytest.raises(SupplyError):
        post_supply.comparator_figures(log.replace("comparator_supply 3.0", "comparator_supply 3.3"))


def test_comparator_bus_levels_that_are_not_the_ends_fail():
    log = comparator_log([(3.0, -3.0, -2.9), (3.3, -3.0, -2.9), (3.6, -3.0, -2.8)])
    with pytest.raises(SupplyError):
        post_supply.comparator_figures(log.replace("3.6 0.5", "3.6 1.2"))
    with pytest.raises(SupplyError):
        post_supply.comparator_figures(log.replace("3.6 0.5", "3.6 0.6"))


def test_comparator_garbled_line_fails():
    log = comparator_log([(3.0, -3.0, -2.9), (3.3, -3.0, -2.9), (3.6, -3.0, -2.8)])
    with pytest.raises(SupplyError):
        post_supply.comparator_figures(log.replace("3.6 1.3 -3.0", "3.6 1.3"))
    with pytest.raises(SupplyError):
        post_supply.comparator_figures(log.replace("3.6 1.3 -3.0", "3.6 1.3 inf"))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(ramp_log([(3.3, 0.9803), (3.0, 0.9800), (3.6, 0.9807)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_supply.main(["ramp"]) == 0
    printed = capsys.readouterr().out
    assert "ramp_shift_mv = 0.7" in printed
    assert "ramp_level_3v3_v = 0.9803" in printed


def test_main_fails_on_a_missing_log_or_an_unknown_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_supply.main(["ramp"]) == 1
    (tmp_path / "run.log").write_text(ramp_log([(3.0, 0.98), (3.3, 0.98), (3.6, 0.98)]))
    assert post_supply.main(["shifter"]) == 1
    assert post_supply.main([]) == 1
    assert post_supply.main(["comparator"]) == 1
