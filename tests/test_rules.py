"""Own rule check of a drawn layout"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from scripts import rules

ROOT = Path(__file__).resolve().parents[1]

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(folder, name, boxes, top="sample_array"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(path, capsys, top=None):
    arguments = [str(path)] + ([top] if top else [])
    code = rules.main(arguments)
    output = capsys.readouterr().out
    print(f"  {path.name}: exit {code}")
    return code, output


def violations(output, rule):
    return [line for line in output.splitlines() if line.startswith(f"{rule} ")]


def tie(x, y, size=1.0):
    # Activ under a slightly larger pSD
    return [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.3, y - 0.3, x + size + 0.3, y + size + 0.3))]


# Latch-up

@pytest.mark.parametrize("gap, fails", [(19.0, False), (21.0, True)])
def test_tie_from_farthest_part_of_n_area(tmp_path, capsys, gap, fails):
    print(f"LU.b: tie {gap} um from the far end of a 10 um N+ area")
    # N+ from x = 0 to 10 um, tie to the left. Its near end and centre are within 20 um either way.
    boxes = [(ACTIV, (0.0, 0.0, 10.0, 2.0))] + tie(10.0 - gap - 1.0, 0.5)
    code, output = run(draw(tmp_path, "farthest", boxes), capsys)
    found = violations(output, "LU.b")
    assert (code != 0) == fails
    assert len(found) == (1 if fails else 0)
    if fails:
        assert "LU.b" in found[0]
        x, y = (float(value) for value in found[0].split("(")[1].split(")")[0].split(","))
        assert 8.0 < x < 10.0 and 0.0 <= y <= 2.0


@pytest.mark.parametrize("distance, fails", [(19.5, False), (20.5, True)])
def test_tie_distance_is_euclidean(tmp_path, capsys, distance, fails):
    print(f"LU.b: tie {distance} um from the far corner on the diagonal")
    offset = distance / 2 ** 0.5
    boxes = [(ACTIV, (0.0, 0.0, 1.0, 1.0))] + tie(offset, offset)
    code, output = run(draw(tmp_path, "diagonal", boxes), capsys)
    assert (code != 0) == fails
    assert len(violations(output, "LU.b")) == (1 if fails else 0)


def test_n_area_without_tie_fails(tmp_path, capsys):
    print("LU.b: N+ area with no tie at all")
    code, output = run(draw(tmp_path, "untied", [(ACTIV, (0.0, 0.0, 2.0, 2.0))]), capsys)
    assert code == 1
    assert len(violations(output, "LU.b")) == 1


def test_well_decides_tie_and_n_area(tmp_path, capsys):
    print("LU.b: P+ in NWell is no tie, N+ in NWell is no N+ area")
    boxes = [(ACTIV, (0.0, 0.0, 2.0, 2.0))] + tie(5.0, 0.0) + [(NWELL, (4.0, -1.0, 7.0, 2.0))]
    code, output = run(draw(tmp_path, "tie_in_well", boxes), capsys)
    assert code == 1 and len(violations(output, "LU.b")) == 1

    boxes = [(ACTIV, (0.0, 0.0, 2.0, 2.0)), (NWELL, (-1.0, -1.0, 3.0, 3.0))]
    code, output = run(draw(tmp_path, "n_in_well", boxes), capsys)
    assert code == 0 and not violations(output, "LU.b")


def test_hierarchy_is_flattened(tmp_path, capsys):
    print("LU.b: N+ area in a child cell placed near and far from the tie")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sample_array")
    child = layout.create_cell("cell")
    child.shapes(layout.layer(*ACTIV)).insert(db.DBox(0.0, 0.0, 2.0, 2.0))
    for box in tie(-3.0, 0.0):
        top.shapes(layout.layer(*box[0])).insert(db.DBox(*box[1]))
    for x in (0.0, 30.0):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, 0.0)))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))

    code, output = run(path, capsys)
    found = violations(output, "LU.b")
    assert code == 1 and len(found) == 1
    assert "(31.000, 1.000)" in found[0]


# Wide-line spacing

def pair(layer, wide_width, space, run=5.0, narrow_width=0.2):
    return [(layer, (0.0, 0.0, run, wide_width)),
            (layer, (0.0, wide_width + space, run, wide_width + space + narrow_width))]


@pytest.mark.parametrize("layer, rule, width, space, fails", [
    (METAL1, "M1.e", 0.5, 0.21, True),
    (METAL1, "M1.e", 0.5, 0.23, False),
    (METAL3, "M3.e", 0.5, 0.23, True),
    (METAL3, "M3.e", 0.5, 0.25, False),
])
def test_wide_line_spacing(tmp_path, capsys, layer, rule, width, space, fails):
    print(f"{rule}: space {space} um beside a {width} um line")
    code, output = run(draw(tmp_path, "wide", pair(layer, width, space)), capsys)
    found = violations(output, rule)
    assert (code != 0) == fails
    assert len(found) == (1 if fails else 0)
    if fails:
        x, y = (float(value) for value in found[0].split("(")[1].split(")")[0].split(","))
        assert x == pytest.approx(2.5, abs=0.01) and y == pytest.approx(width + space / 2, abs=0.01)


def test_space_between_two_wide_lines(tmp_path, capsys):
    print("M1.e: two wide lines 0.21 um apart")
    code, output = run(draw(tmp_path, "both_wide", pair(METAL1, 0.5, 0.21, narrow_width=0.8)), capsys)
    assert code == 1
    assert len(violations(output, "M1.e")) == 1


@pytest.mark.parametrize("layer, width", [(METAL1, 0.3), (METAL2, 0.39)])
def test_line_at_width_limit_is_not_wide(tmp_path, capsys, layer, width):
    print(f"layer {layer}: {width} um line beside a narrow one at 0.21 um")
    code, output = run(draw(tmp_path, "narrow", pair(layer, width, 0.21)), capsys)
    assert code == 0, output


def test_run_just_under_limit_passes(tmp_path, capsys):
    print("M1.e: 0.21 um space over a 0.99 um and a 1.01 um run")
    boxes = [(METAL1, (0.0, 0.0, 5.0, 0.5)), (METAL1, (1.0, 0.71, 1.99, 0.91))]
    code, output = run(draw(tmp_path, "short_run", boxes), capsys)
    assert code == 0, output

    boxes = [(METAL1, (0.0, 0.0, 5.0, 0.5)), (METAL1, (1.0, 0.71, 2.01, 0.91))]
    code, output = run(draw(tmp_path, "long_run", boxes), capsys)
    assert code == 1 and len(violations(output, "M1.e")) == 1


@pytest.mark.parametrize("layer, rule, space, run_length, fails", [
    (METAL2, "M2.f", 0.55, 20.0, True),
    (METAL2, "M2.f", 0.65, 20.0, False),
    (METAL1, "M1.f", 0.55, 20.0, True),
    (METAL1, "M1.f", 0.55, 9.9, False),
])
def test_very_wide_line_spacing(tmp_path, capsys, layer, rule, space, run_length, fails):
    print(f"{rule}: space {space} um beside a 12 um line over {run_length} um")
    boxes = pair(layer, 12.0, space, run=run_length, narrow_width=0.3)
    code, output = run(draw(tmp_path, "very_wide", boxes), capsys)
    assert (code != 0) == fails
    assert len(violations(output, rule)) == (1 if fails else 0)


@pytest.mark.parametrize("space, fails", [(4.9, True), (5.1, False)])
def test_top_metal2_spacing(tmp_path, capsys, space, fails):
    print(f"TM2.bR: space {space} um beside a 6 um TopMetal2 line")
    code, output = run(draw(tmp_path, "top_metal", pair(TOPMETAL2, 6.0, space, run=60.0, narrow_width=2.0)), capsys)
    assert (code != 0) == fails
    assert len(violations(output, "TM2.bR")) == (1 if fails else 0)


def test_top_metal2_short_run_passes(tmp_path, capsys):
    print("TM2.bR: 4.9 um space over a 49 um run")
    code, output = run(draw(tmp_path, "top_short", pair(TOPMETAL2, 6.0, 4.9, run=49.0, narrow_width=2.0)), capsys)
    assert code == 0, output


# Inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    print("input: missing file")
    code, output = run(tmp_path / "absent.gds", capsys)
    assert code == 2 and "no such file" in output


def test_garbled_file_fails(tmp_path, capsys):
    print("input: garbled and empty files")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream data \xff\xfe")
    code, output = run(garbled, capsys)
    assert code == 2 and "FAIL" in output

    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    code, output = run(empty, capsys)
    assert code == 2 and "empty" in output


def test_cell_without_shapes_fails(tmp_path, capsys):
    print("input: top cell with no shape")
    code, output = run(draw(tmp_path, "blank", []), capsys)
    assert code == 2


def test_missing_top_cell_fails(tmp_path, capsys):
    print("input: named top cell absent")
    path = draw(tmp_path, "named", [(METAL1, (0.0, 0.0, 1.0, 1.0))])
    code, output = run(path, capsys, top="missing_cell")
    assert code == 2 and "missing_cell" in output
    code, output = run(path, capsys, top="sample_array")
    assert code == 0


def test_command_line_exit_code(tmp_path):
    print("command line: violation gives a non-zero exit")
    path = draw(tmp_path, "cli", [(ACTIV, (0.0, 0.0, 2.0, 2.0))])
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "rules.py"), str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "LU.b" in result.stdout
