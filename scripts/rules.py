"""Own rule check of a drawn layout"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layers of the kit's layer table, as the kit's KLayout deck reads them
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_RULE = "LU.b"
LATCHUP_DISTANCE_UM = 20.0

# Corners of the circle that grows the ties. The polygon lies inside the true circle, so the
# check errs on the strict side by at most 5 nm at 20 um.
CIRCLE_POINTS = 144


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


def spacing_rules():
    rules = [SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22), SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
    for number in range(2, 6):
        rules.append(SpacingRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
        rules.append(SpacingRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6))
    rules.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
    return rules


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    x_um: float
    y_um: float
    detail: str

    def line(self):
        return f"{self.rule:7s} {self.layer:10s} at ({self.x_um:.3f}, {self.y_um:.3f}) um  {self.detail}"


class RuleError(Exception):
    pass


def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RuleError(f"{path}: file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read: {error}") from None
    if layout.cells() == 0:
        raise RuleError(f"{path}: holds no cell")

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops)
            raise RuleError(f"{path}: {len(tops)} top cells ({names}), name the one to check")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} holds no shape")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius):
    step = 2.0 * math.pi / CIRCLE_POINTS
    points = [db.Point(math.trunc(radius * math.cos(k * step)), math.trunc(radius * math.sin(k * step)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup(layout, top):
    """N+ areas outside NWell with any part beyond 20 um of a substrate tie (LU.b)."""
    dbu = layout.dbu

    # Derive the layers as the kit's deck does. Pwell is everything outside NWell, PWell block and
    # the 1 nm rim of digisub. N+ Activ is Activ under neither pSD nor nSD block, and a substrate
    # tie is Activ under pSD in pwell.
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    digisub = region(layout, top, DIGISUB)
    outside = (region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
               + (digisub - digisub.sized(-1)))
    extent = db.Region(top.bbox().enlarged(1, 1))
    pwell = extent - outside
    n_active = (activ - (psd + region(layout, top, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell

    # Grow the ties by a circle, so every point of N+ left outside is too far
    reach = ties.minkowski_sum(circle(LATCHUP_DISTANCE_UM / dbu)) if not ties.is_empty() else db.Region()
    uncovered = n_active - reach

    violations = []
    for polygon in uncovered.each_merged():
        box = polygon.bbox()
        centre = box.center()
        violations.append(Violation(
            LATCHUP_RULE, "N+ Activ", centre.x * dbu, centre.y * dbu,
            f"N+ part from ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um lies over {LATCHUP_DISTANCE_UM:g} um "
            f"from a substrate tie"))
    return violations, n_active.count(), ties.count()


def wide_spacing(layout, top, rule):
    """Spacing under rule.space_um beside a part wider than rule.width_um over a run above rule.run_um."""
    dbu = layout.dbu
    metal = region(layout, top, METALS[rule.layer])
    if metal.is_empty():
        return []

    # Keep only the parts wider than the rule's width; a line exactly that wide vanishes
    half = round(rule.width_um / 2.0 / dbu)
    source = metal - region(layout, top, IND) if rule.layer == "TopMetal2" else metal
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Measure without shielding. A wide part shields itself from its own polygon's edges, which
    # hides the space between two wide lines.
    pairs = metal.separation_check(wide, round(rule.space_um / dbu), min_projection=round(rule.run_um / dbu) + 1,
                                   shielded=False)
    seen = set()
    violations = []
    for pair in pairs.each():
        edges = sorted([(pair.first.p1.x, pair.first.p1.y, pair.first.p2.x, pair.first.p2.y),
                        (pair.second.p1.x, pair.second.p1.y, pair.second.p2.x, pair.second.p2.y)])
        edges = tuple(tuple(sorted([edge[:2], edge[2:]])) for edge in edges)
        if edges in seen:
            continue
        seen.add(edges)
        centre = pair.bbox().center()
        violations.append(Violation(
            rule.name, rule.layer, centre.x * dbu, centre.y * dbu,
            f"space {pair.distance() * dbu:.3f} um under {rule.space_um:g} um beside a line wider than "
            f"{rule.width_um:g} um over a run above {rule.run_um:g} um"))
    return violations


def check(path, top_name=None):
    layout, top = load(path, top_name)
    print(f"rules: {path} cell {top.name}, dbu {layout.dbu:g} um")

    results = {}
    latchup_violations, n_areas, ties = latchup(layout, top)
    print(f"rules: {LATCHUP_RULE} {n_areas} N+ areas outside NWell, {ties} substrate ties")
    results[LATCHUP_RULE] = latchup_violations
    for rule in spacing_rules():
        results[rule.name] = wide_spacing(layout, top, rule)
    return results


def report(results):
    for violations in results.values():
        for violation in violations:
            print(violation.line())

    print("summary")
    for name, violations in results.items():
        print(f"  {name:7s} {len(violations)}")
    total = sum(len(violations) for violations in results.values())
    print(f"rule_violations = {total}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        results = check(args.gds, args.top)
    except RuleError as error:
        print(f"rules: FAIL: {error}")
        return 2
    total = report(results)
    print("rules: FAIL" if total else "rules: PASS")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
