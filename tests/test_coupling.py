"""Hold node coupling printout"""

import re
from pathlib import Path

import pytest

from scripts import coupling
from scripts.coupling import CouplingError

CASE = Path(__file__).resolve().parent / "cases" / "coupling_sample_array.spice"

# Hold capacitance of cells 0, 1, 3 and 7 in the case: 1 pF plus every extracted capacitor on the node
HOLD0_F = 1e-12 + 40e-18 + 5e-15 + 1.2e-15
HOLD1_F = 1e-12 + 70e-18
HOLD3_F = 1e-12 + (60 + 40 + 50 + 20 + 100 + 60 + 200 + 300 + 10 + 30 + 70) * 1e-18 + 10e-15 + 1.5e-15
HOLD7_F = 1e-12 + 500e-18 + 5e-15 + 2.1e-15


def mv(volt_farads, total):
    return 1e3 * volt_farads / total


def later3_mv(track4_af=100.0, hold_af=30.0, rail_f=1.5e-15):
    # Later shift of cell 3: track4, track_b5, gate5, top4, bottom6, hold5 and the rail; sel5, track2 and hold1 do not count
    total = HOLD3_F + rail_f - 1.5e-15
    volt_af = track4_af * 3.3 + 10 * 3.3 + 50 * 3.9 + 20 * 3.9 + 100 * 1.3 + hold_af * 1.3
    return mv(volt_af * 1e-18 + rail_f * 0.8, total)


LATER0_MV = mv(40e-18 * 3.3 + 1.2e-15 * 0.8, HOLD0_F)
LATER7_MV = mv(2.1e-15 * 0.8, HOLD7_F)
RAIL0_MV = mv(1.2e-15 * 0.8, HOLD0_F)
RAIL7_MV = mv(2.1e-15 * 0.8, HOLD7_F)


def line_residue(first, checked, last):
    return checked - (first + (last - first) * 3 / 7)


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
    table, class_mv, later_mv, residue, share_mv = coupling.evaluate(CASE.read_text())
    total3, classes3 = table[3]
    assert total3 == pytest.approx(HOLD3_F)
    assert sum(classes3["track"]) == pytest.approx(300e-18)
    assert classes3["track"][3] == 0.0
    assert sum(classes3["bottom"]) == pytest.approx(100e-18)
    assert class_mv[3]["bottom"] == pytest.approx(mv(100e-18 * 1.3, HOLD3_F))
    assert class_mv[3]["top"] == pytest.approx(mv(20e-18 * 3.9, HOLD3_F))
    assert later_mv[3] == pytest.approx(later3_mv())
    assert later_mv[0] == pytest.approx(LATER0_MV)
    assert later_mv[7] == pytest.approx(LATER7_MV)
    assert residue == pytest.approx(line_residue(LATER0_MV, later3_mv(), LATER7_MV))


def test_hold_and_rail_classes():
    print("coupling: known answers of the hold and rail classes")
    table, class_mv, later_mv, residue, share_mv = coupling.evaluate(CASE.read_text())
    classes3 = table[3][1]
    assert classes3["hold"][5] == pytest.approx(30e-18)
    assert classes3["hold"][1] == pytest.approx(70e-18)
    assert classes3["hold"][3] == 0.0
    assert classes3["rail"] == [pytest.approx(1.5e-15)]
    assert class_mv[3]["hold"] == pytest.approx(mv(100e-18 * 1.3, HOLD3_F))
    assert class_mv[3]["rail"] == pytest.approx(mv(1.5e-15 * 0.8, HOLD3_F))
    assert class_mv[0]["rail"] == pytest.approx(RAIL0_MV)
    assert class_mv[7]["rail"] == pytest.approx(RAIL7_MV)

    # Cell 1 sees hold3 sampled after it; cell 5 sees hold3 sampled before it
    assert later_mv[1] == pytest.approx(mv(70e-18 * 1.3, HOLD1_F))
    assert later_mv[5] == 0.0
    assert table[5][1]["hold"][3] == pytest.approx(30e-18)

    # Cells 0 and 7 couple to no hold node, so the hold share is cell 3's later hold node alone
    assert share_mv["hold"] == pytest.approx(mv(30e-18 * 1.3, HOLD3_F))
    rail3 = mv(1.5e-15 * 0.8, HOLD3_F)
    assert share_mv["rail"] == pytest.approx(line_residue(RAIL0_MV, rail3, RAIL7_MV))
    assert share_mv["rail"] < 0
    others = line_residue(LATER0_MV - RAIL0_MV, later3_mv() - rail3 - mv(30e-18 * 1.3, HOLD3_F), LATER7_MV - RAIL7_MV)
    assert residue == pytest.approx(others + share_mv["rail"] + share_mv["hold"])


def test_swapped_cells():
    print("coupling: a wire of an earlier and a later cell swapped, in both orders")
    text = CASE.read_text()
    swapped = swap(text, "hold3 track4", "hold3 track2").replace("track4 hold3", "track2 hold3")
    # 100 aF now reach track2 and 200 aF track4
    later = coupling.evaluate(swapped)[2]
    assert later[3] == pytest.approx(later3_mv(track4_af=200.0))
    assert coupling.evaluate(text)[2][3] == pytest.approx(later3_mv(track4_af=100.0))

    # Coupling of cell 0 moved onto cell 7 must leave only the rail in the later shifts of cells 0 and 7
    moved = text.replace("hold0 track1 4e-17", "hold7 track1 4e-17")
    later = coupling.evaluate(moved)[2]
    assert later[0] == pytest.approx(mv(1.2e-15 * 0.8, HOLD0_F - 40e-18))
    assert later[7] == pytest.approx(mv(2.1e-15 * 0.8, HOLD7_F + 40e-18))


def test_swapped_hold_nodes():
    print("coupling: an earlier and a later hold node swapped, in both orders")
    text = CASE.read_text()
    # hold5 (later, 30 aF) and hold1 (earlier, 70 aF) trade places, so 70 aF now reach a later hold node
    swapped = text.replace("Cw15 hold3 hold5", "Cw15 hold3 hold1").replace("Cw16 hold1 hold3", "Cw16 hold5 hold3")
    later, residue, share_mv = coupling.evaluate(swapped)[2:]
    assert later[3] == pytest.approx(later3_mv(hold_af=70.0))
    assert share_mv["hold"] == pytest.approx(mv(70e-18 * 1.3, HOLD3_F))
    assert later[1] == pytest.approx(mv(30e-18 * 1.3, 1e-12 + 30e-18))
    later, residue, share_mv = coupling.evaluate(text)[2:]
    assert later[3] == pytest.approx(later3_mv(hold_af=30.0))
    assert share_mv["hold"] == pytest.approx(mv(30e-18 * 1.3, HOLD3_F))
    assert later[1] == pytest.approx(mv(70e-18 * 1.3, HOLD1_F))


def test_rail_residue_sign():
    print("coupling: rail coupling of cell 3 above and below the line through cells 0 and 7")
    text = CASE.read_text()
    for rail_f, sign in ((1.5e-15, -1), (2.0e-15, 1)):
        case = text.replace("Cw18 hold3 rail 1.5f", f"Cw18 hold3 rail {rail_f:.1e}")
        table, class_mv, later_mv, residue, share_mv = coupling.evaluate(case)
        rail3 = mv(rail_f * 0.8, table[3][0])
        expected = line_residue(RAIL0_MV, rail3, RAIL7_MV)
        assert share_mv["rail"] == pytest.approx(expected)
        assert sign * share_mv["rail"] > 0
        assert later_mv[3] == pytest.approx(later3_mv(rail_f=rail_f))


def test_report(capsys):
    print("coupling: printed figures")
    assert coupling.main([str(CASE)]) == 0
    output = capsys.readouterr().out
    residue = line_residue(LATER0_MV, later3_mv(), LATER7_MV)
    rail = line_residue(RAIL0_MV, mv(1.5e-15 * 0.8, HOLD3_F), RAIL7_MV)
    assert f"coupling_residue_mv = {residue:.5f}" in output
    assert f"later_edges_mv_cell3 = {later3_mv():.5f}" in output
    assert f"rail_residue_mv = {rail:.5f}" in output
    assert f"hold_residue_mv = {mv(30e-18 * 1.3, HOLD3_F):.5f}" in output
    assert re.search(r"^cell .* hold +rail +hold pF$", output, re.MULTILINE)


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


def test_missing_rail_fails():
    print("coupling: a netlist without the rail net must fail")
    text = re.sub(r"\brail\b", "supply", CASE.read_text())
    assert "rail" not in text
    with pytest.raises(CouplingError, match="net rail not in the netlist"):
        coupling.evaluate(text)


def test_missing_file_fails(tmp_path, capsys):
    print("coupling: missing file")
    assert coupling.main([str(tmp_path / "absent.spice")]) == 2
    assert "FAIL" in capsys.readouterr().out
