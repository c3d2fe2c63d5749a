"""Hold node coupling printout"""

from pathlib import Path

import pytest

from scripts import coupling
from scripts.coupling import CouplingError

CASE = Path(__file__).resolve().parent / "cases" / "coupling_sample_array.spice"

# Hold capacitance of cells 0 and 3 in the case: 1 pF plus every extracted capacitor on the node
HOLD0_F = 1e-12 + 40e-18 + 5e-15
HOLD3_F = 1e-12 + (60 + 40 + 50 + 20 + 100 + 60 + 200 + 300 + 10) * 1e-18 + 10e-15


def later3_mv(track4_af=100.0):
    # Later edges of cell 3: track4, track_b5, gate5, top4 and bottom6; sel5 and track2 do not count
    volt_af = track4_af * 3.3 + 10 * 3.3 + 50 * 3.9 + 20 * 3.9 + 100 * 1.3
    return 1e3 * volt_af * 1e-18 / HOLD3_F


LATER0_MV = 1e3 * 40e-18 * 3.3 / HOLD0_F


def swap(text, first, second):
    return text.replace(first, "@").replace(second, first).replace("@", second)


def test_values():
    print("coupling: SPICE values with scale suffixes")
    assert coupling.spice_value("60a") == pytest.approx(60e-18)
    assert coupling.spice_value("0.05f") == pytest.approx(50e-18)
    assert coupling.spice_value("1.1028e-16") == pytest.approx(1.1028e-16)
    assert coupling.spice_value("2meg") == pytest.approx(2e6)
    for garbled in ("0.0.5f", "f", "1e-16x2", "nan"):
        with pytest.raises(ValueError):
            coupling.spice_value(garbled)


def test_known_answer():
    print("coupling: known answer of the case netlist")
    table, class_mv, later_mv, residue = coupling.evaluate(CASE.read_text())
    total3, classes3 = table[3]
    assert total3 == pytest.approx(HOLD3_F)
    assert sum(classes3["track"]) == pytest.approx(300e-18)
    assert classes3["track"][3] == 0.0
    assert sum(classes3["bottom"]) == pytest.approx(100e-18)
    assert class_mv[3]["bottom"] == pytest.approx(1e3 * 100e-18 * 1.3 / HOLD3_F)
    assert class_mv[3]["top"] == pytest.approx(1e3 * 20e-18 * 3.9 / HOLD3_F)
    assert later_mv[3] == pytest.approx(later3_mv())
    assert later_mv[0] == pytest.approx(LATER0_MV)
    assert later_mv[7] == 0.0
    assert residue == pytest.approx(later3_mv() - LATER0_MV * 4 / 7)


def test_swapped_cells():
    print("coupling: a wire of an earlier and a later cell swapped, in both orders")
    text = CASE.read_text()
    swapped = swap(text, "hold3 track4", "hold3 track2").replace("track4 hold3", "track2 hold3")
    # 100 aF now reach track2 and 200 aF track4
    later = coupling.evaluate(swapped)[2]
    assert later[3] == pytest.approx(later3_mv(track4_af=200.0))
    assert coupling.evaluate(text)[2][3] == pytest.approx(later3_mv(track4_af=100.0))

    # Coupling of cell 0 moved onto cell 7 must leave the later edges of cell 0 empty
    moved = text.replace("hold0 track1 4e-17", "hold7 track1 4e-17")
    later = coupling.evaluate(moved)[2]
    assert later[0] == 0.0 and later[7] == 0.0


def test_report(capsys):
    print("coupling: printed figures")
    assert coupling.main([str(CASE)]) == 0
    output = capsys.readouterr().out
    residue = later3_mv() - LATER0_MV * 4 / 7
    assert f"coupling_residue_mv = {residue:.5f}" in output
    assert f"later_edges_mv_cell3 = {later3_mv():.5f}" in output


@pytest.mark.parametrize("old, new, message", [
    ("0.05f", "0.0.5f", "not a number"),
    ("Cw6 hold3 track2 2e-16", "Cw6 hold3 track2", "expected name"),
    ("Cw8 hold3 vss 1e-14", "Cw8 hold3 vss -1e-14", "negative"),
    ("hold5", "hold_5", "hold5"),
    ("xbank_xcell2_xswitch_top", "xbank_xcell2_top", "xbank_xcell2_xswitch_top"),
    (".subckt sample_array", ".subckt sample_bank", "no subcircuit"),
    (".ends sample_array", "", "no .ends"),
])
def test_broken_netlist_fails(old, new, message):
    print(f"coupling: {old!r} made {new!r} must fail")
    text = CASE.read_text()
    assert old in text
    with pytest.raises(CouplingError, match=message):
        coupling.evaluate(text.replace(old, new))


def test_missing_file_fails(tmp_path, capsys):
    print("coupling: missing file")
    assert coupling.main([str(tmp_path / "absent.spice")]) == 2
    assert "FAIL" in capsys.readouterr().out
