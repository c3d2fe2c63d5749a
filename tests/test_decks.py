"""Conversion timing and deck assembly"""

import tomllib

import pytest

from scripts import decks, measure, spice
from scripts.measure import MeasureError


def test_sequence_of_the_logic():
    release, lead = decks.sequence(decks.CONTROL.read_text())
    assert 3 <= release < 12 and lead == 19
    assert decks.sequence("parameter int LEAD = 10\n localparam int RAMP_TICK = 12;") == (12, 10)


def test_sequence_without_lead_fails():
    with pytest.raises(MeasureError):
        decks.sequence("localparam int RAMP_TICK = 12;")


def test_conversion_time_follows_the_code():
    # code 252 crosses at count 22, code 128 at count 146, each with 24 of margin; no crossing ends at count 275
    timing = (6, 19)
    assert decks.conversion_time(1.29, timing) == pytest.approx((6 + 22 + 24 + 3) * 10e-9)
    assert decks.conversion_time(0.901, timing) == pytest.approx((6 + 146 + 24 + 3) * 10e-9)
    assert decks.conversion_time(0.5, timing) == pytest.approx((6 + 275 + 3) * 10e-9)
    assert decks.conversion_time(0.2, timing) == decks.conversion_time(0.5, timing)
    assert decks.conversion_time(1.6, timing) == pytest.approx((6 + 24 + 3) * 10e-9)
    assert decks.conversion_time(0.901, (12, 19)) == pytest.approx(decks.conversion_time(0.901, timing) + 60e-9)


def test_readout_time_adds_the_cells():
    levels = [1.29, 0.9, 0.5]
    assert decks.readout_time(levels, [0, 2], (6, 19)) == pytest.approx((55 + 284) * 10e-9)
    assert decks.readout_time(levels, [2, 0], (6, 19)) == decks.readout_time(levels, [0, 2], (6, 19))
    with pytest.raises(IndexError):
        decks.readout_time(levels, [3], (6, 19))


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


def test_capture_probes_each_conversion_with_set_delays():
    text = decks.capture_top(3.3, 1.2, 5e-6, 0b10001001, "./cosim.vvp", measure.staircase(), 10e-6, probe=True)
    for index in (1, 2, 3):
        assert f".meas tran release{index} when v(ramp_rst_pin)=0.6 fall={index}" in text
        assert f".meas tran crossing{index} when v(comp_probe)=0.6 rise={index}" in text
    assert "release4" not in text and "crossing4" not in text
    # the probe passes the comparator only while a ramp runs in a readout
    assert "aprobe [d_released d_comp d_busy] d_probe probe_and" in text
    for line in text.splitlines():
        if line.startswith(".model") and ("d_and" in line or "d_inverter" in line or "adc_bridge" in line):
            assert "rise_delay=1e-11" in line and "fall_delay=1e-11" in line, line
        if line.startswith(".model") and "dac_bridge" in line:
            assert f"t_rise={decks.EDGE}" in line and f"t_fall={decks.EDGE}" in line, line


def test_capture_without_the_probe_measures_no_crossing():
    text = decks.capture_top(3.3, 1.2, 5e-6, 0b10001001, "./cosim.vvp", measure.staircase(), 10e-6)
    assert "comp_probe" not in text and "release1" not in text


def test_readout_measures_take_busy_at_half_the_logic_supply():
    assert decks.readout_measures(1.08) == [".meas tran readout_begin when v(busy_probe)=0.54 rise=1",
                                            ".meas tran readout_end when v(busy_probe)=0.54 fall=1"]


def test_conversion_time_takes_a_margin():
    assert decks.conversion_time(0.901, (6, 19), 0) == pytest.approx((6 + 146 + 3) * 10e-9)
    assert decks.conversion_time(0.901, (6, 19), 100) == pytest.approx((6 + 246 + 3) * 10e-9)
    assert decks.conversion_time(0.62, (6, 19), 100) == decks.conversion_time(0.5, (6, 19))
