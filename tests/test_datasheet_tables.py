"""Datasheet characteristics table"""

import pytest

from scripts import datasheet_tables
from scripts.datasheet_tables import TableError

BOUNDS = {name: ("at most 1", "mV") for name, _, _ in datasheet_tables.ROWS}


def values_csv(rows):
    return "row,where,value,unit,netlist\n" + "\n".join(f"{row},{where},{value},mV,configured" for row, where, value in rows)


def every_row(value=0.5):
    return [(name, corner, value) for name, _, _ in datasheet_tables.ROWS for corner in datasheet_tables.CORNERS]


def test_spread_takes_typical_at_tt_and_extremes_over_corners():
    assert datasheet_tables.spread({"tt": 0.4, "slow_cold": 0.9, "fast_hot": 0.1}) == (0.1, 0.4, 0.9)
    assert datasheet_tables.spread({"tt": 0.4, "slow_cold": 0.1, "fast_hot": 0.9}) == (0.1, 0.4, 0.9)


def test_spread_keeps_a_negative_value():
    assert datasheet_tables.spread({"tt": -0.2, "slow_cold": 0.3, "fast_hot": -0.7}) == (-0.7, -0.2, 0.3)


def test_spread_leaves_crossings_out():
    least, typical, greatest = datasheet_tables.spread({"tt": 0.4, "slow_cold vdd=3.6": 5.0, "fast_hot": 0.3})
    assert (least, typical, greatest) == (0.3, 0.4, 0.4)


def test_spread_over_samples_has_no_typical():
    assert datasheet_tables.spread({"tt sample 1": 0.27, "tt sample 2": 0.02}) == (0.02, None, 0.27)


def test_spread_over_temperatures_takes_27_as_typical():
    assert datasheet_tables.spread({"tt temp=-40": 1.0, "tt temp=27": 0.0, "tt temp=125": 2.0}) == (0.0, 0.0, 2.0)


def test_spread_without_a_corner_fails():
    with pytest.raises(TableError):
        datasheet_tables.spread({"slow_cold vdd=3.6": 0.8})


def test_table_has_every_row_with_its_limit():
    rows = every_row()
    rows[0] = (rows[0][0], "tt", 0.25)
    text = datasheet_tables.table(datasheet_tables.read_values(values_csv(rows)), BOUNDS)
    lines = text.splitlines()
    assert len(lines) == 2 + len(datasheet_tables.ROWS)
    assert lines[2].split(" | ")[1:6] == ["0.25", "0.25", "0.5", "mV", "at most 1"]


def test_missing_row_fails():
    rows = [row for row in every_row() if row[0] != "droop"]
    with pytest.raises(TableError, match="droop"):
        datasheet_tables.table(datasheet_tables.read_values(values_csv(rows)), BOUNDS)


def test_garbled_value_fails():
    with pytest.raises(TableError):
        datasheet_tables.read_values(values_csv([("settling", "tt", "n/a")]))


def test_file_without_columns_fails():
    with pytest.raises(TableError):
        datasheet_tables.read_values("settling;tt;0.2\n")


def test_limits_of_the_configurations():
    found = datasheet_tables.limits()
    assert found["power"] == ("at most 700", "uW")
    assert found["ktc_noise"] == ("at least 0.9, at most 1.1", "")
    assert found["slack_slow"] == ("at least 0", "ns")


def test_section_is_replaced_between_its_markers():
    document = f"head\n{datasheet_tables.BEGIN}\nold\n{datasheet_tables.END}\ntail\n"
    text = datasheet_tables.replace_section(document, "new", "run 1")
    assert text.startswith("head\n") and text.endswith("tail\n")
    assert "old" not in text and "new" in text and "run 1" in text


def test_document_without_markers_fails():
    with pytest.raises(TableError):
        datasheet_tables.replace_section("head\ntail\n", "new", "run 1")
    with pytest.raises(TableError):
        datasheet_tables.replace_section(f"{datasheet_tables.END}\n{datasheet_tables.BEGIN}\n", "new", "run 1")
