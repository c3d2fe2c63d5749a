"""Conversion timing and deck assembly"""

import tomllib

import pytest

from scripts import decks, spice
from scripts.measure import MeasureError


def test_cell_time_of_the_logic():
    # 12 ticks before release, 256 codes, a lead of 19 and one reporting tick
    assert decks.cell_time(decks.CONTROL.read_text()) == pytest.approx(2.88e-6)
    text = "parameter int LEAD = 10\n localparam int RAMP_TICK = 12;"
    assert decks.cell_time(text) == pytest.approx(2.79e-6)


def test_cell_time_without_lead_fails():
    with pytest.raises(MeasureError):
        decks.cell_time("localparam int RAMP_TICK = 12;")


def assembled(tmp_path, monkeypatch, cells):
    """A capture deck assembled as signoff would give it, with the listed cells in the netlist."""
    netlist = tmp_path / "cells.spice"
    # write each cell with its whole hierarchy, as signoff does
    own = {cell: (spice.ROOT / "analog" / f"{cell}.spice").read_text() for cell in cells
           if (spice.ROOT / "analog" / f"{cell}.spice").exists()}
    below = {"hold_cell": ["bootstrap_switch"], "hold_bank": ["bootstrap_switch", "hold_cell"],
             "sample_array": ["bootstrap_switch", "hold_cell", "hold_bank", "readout_mux"]}
    netlist.write_text("".join(own[child] for cell in own for child in below.get(cell, []) + [cell]))
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n")
    for key, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_NETLIST": netlist, "SIGNOFF_HEADER": header,
                       "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(key, str(value))
    return spice.Conditions().deck("capture", "xdut a b housnap_analog\n.end\n")


def capture_cells():
    config = tomllib.loads((spice.ROOT / "signoff" / "housnap.toml").read_text())
    return next(bench["cell"] for bench in config["bench"] if bench["name"] == "capture")


def test_every_subcircuit_is_defined_once(tmp_path, monkeypatch):
    cells = capture_cells()
    print(f"assembling a deck of {', '.join(cells)}")
    text = assembled(tmp_path, monkeypatch, cells)
    found = spice.definitions(text)
    assert spice.defined_twice(text) == []
    for name in ("sample_array", "hold_bank", "hold_cell", "bootstrap_switch", "readout_mux", "housnap_analog"):
        assert len({source for source, _ in found[name]}) == 1, name


def test_a_drawn_level_included_again_is_found(tmp_path, monkeypatch):
    text = assembled(tmp_path, monkeypatch, capture_cells())
    again = text.replace("xdut a b", f'.include "{spice.ROOT / "analog" / "sample_array.spice"}"\nxdut a b')
    assert spice.defined_twice(again) == ["sample_array"]


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.definitions(f'.include "{tmp_path / "absent.spice"}"\n')


def test_a_changed_repeat_in_the_netlist_is_found(tmp_path, monkeypatch):
    text = assembled(tmp_path, monkeypatch, capture_cells())
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist.read_text() + (spice.ROOT / "analog" / "hold_cell.spice").read_text().replace("25.82u", "25u"))
    assert spice.defined_twice(text) == ["hold_cell"]
