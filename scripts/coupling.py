"""Hold node coupling in the extracted sample array"""

import argparse
import math
import re
import sys
from pathlib import Path

CELLS = 8
CHECKED_CELL = 3
HOLD_CAPACITOR_F = 1e-12
CONTROL_SWING_V = 3.3
BOOSTED_SWING_V = 3.9
BOTTOM_SWING_V = 1.3
RAIL_SWING_V = 0.8
JOINING_SWING_V = 1.3

# When a class moves after cell k has sampled
LATER = "later"   # the net of cell j, for every j > k
EVERY = "every"   # one net shared by all cells, after every cell's sample, cell 7's too
NEVER = "never"

# Class, net of cell j (or the one shared net), swing, and when it moves. Every class is taken at its full swing in
# one direction, so the totals are an upper bound on the shift. A later hold node is taken as joining from 0 V after
# power-up and tracking to the top of the range, and the rail as moving over the whole window.
CLASSES = (
    ("track", "track{j}", CONTROL_SWING_V, LATER),
    ("track_b", "track_b{j}", CONTROL_SWING_V, LATER),
    ("sel", "sel{j}", CONTROL_SWING_V, NEVER),
    ("sel_b", "sel_b{j}", CONTROL_SWING_V, NEVER),
    ("gate", "xbank_xcell{j}_xswitch_gate", BOOSTED_SWING_V, LATER),
    ("top", "xbank_xcell{j}_xswitch_top", BOOSTED_SWING_V, LATER),
    ("bottom", "xbank_xcell{j}_xswitch_bottom", BOTTOM_SWING_V, LATER),
    ("hold", "hold{j}", JOINING_SWING_V, LATER),
    ("rail", "rail", RAIL_SWING_V, EVERY),
)
SHARES = ("rail", "hold")   # classes whose own share of the residue is printed

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


class CouplingError(Exception):
    pass


def spice_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not finite: {text!r}")
    return value


def logical_lines(text):
    """Yield (line number, text) with continuations joined and comments dropped."""
    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if pending is None:
                raise CouplingError(f"line {number}: continuation with nothing to continue")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, line)
    if pending is not None:
        yield pending


def read_netlist(text, cell="sample_array"):
    """Return the nets and the capacitors (a, b, farads) of one subcircuit."""
    nets = set()
    capacitors = []
    inside = found = False
    for number, line in logical_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if len(fields) > 1 and fields[1] == cell.lower():
                if found:
                    raise CouplingError(f"line {number}: subcircuit {cell} defined twice")
                inside = found = True
                nets.update(field for field in fields[2:] if "=" not in field)
            continue
        if fields[0] == ".ends":
            inside = False
            continue
        if not inside or fields[0].startswith("."):
            continue

        if not fields[0].startswith("c"):
            nets.update(field for field in fields[1:] if "=" not in field)
        else:
            if len(fields) != 4:
                raise CouplingError(f"line {number}: expected name, two nets and a value: {line!r}")
            nets.update(fields[1:3])
            try:
                farads = spice_value(fields[3])
            except ValueError as error:
                raise CouplingError(f"line {number}: {error}") from None
            if farads < 0:
                raise CouplingError(f"line {number}: negative capacitance: {line!r}")
            capacitors.append((fields[1], fields[2], farads))

    if not found:
        raise CouplingError(f"no subcircuit {cell}")
    if inside:
        raise CouplingError(f"subcircuit {cell} has no .ends")
    return nets, capacitors


def shared(pattern):
    return "{j}" not in pattern


def couplings(nets, capacitors):
    """Return per hold node its total capacitance and {class: [farads to cell j]}, one entry for a shared net."""
    wanted = {}
    for name, pattern, _, _ in CLASSES:
        for j in range(1 if shared(pattern) else CELLS):
            net = pattern.format(j=j)
            if net not in nets:
                raise CouplingError(f"net {net} not in the netlist")
            wanted[net] = (name, None if shared(pattern) else j)

    table = []
    for k in range(CELLS):
        hold = f"hold{k}"
        if hold not in nets:
            raise CouplingError(f"hold node {hold} not in the netlist")
        total = HOLD_CAPACITOR_F
        classes = {name: [0.0] * (1 if shared(pattern) else CELLS) for name, pattern, _, _ in CLASSES}
        for first, second, farads in capacitors:
            if hold not in (first, second) or first == second:
                continue
            total += farads
            other = second if first == hold else first
            if other in wanted:
                name, j = wanted[other]
                if j is None:
                    classes[name][0] += farads
                elif j != k:
                    classes[name][j] += farads
        table.append((total, classes))
    return table


def later_volt_farads(classes, name, swing, moves, k):
    if moves == EVERY:
        return sum(classes[name]) * swing
    if moves == LATER:
        return sum(classes[name][j] for j in range(k + 1, CELLS)) * swing
    return 0.0


def shifts(table):
    """Return each class's shift for its swing, and per cell the shift after its sample in all and by class, in mV."""
    class_mv = []
    later_mv = []
    later_class_mv = []
    for k, (total, classes) in enumerate(table):
        class_mv.append({name: 1e3 * sum(classes[name]) * swing / total for name, _, swing, _ in CLASSES})
        by_class = {name: 1e3 * later_volt_farads(classes, name, swing, moves, k) / total
                    for name, _, swing, moves in CLASSES}
        later_class_mv.append(by_class)
        later_mv.append(sum(by_class.values()))
    return class_mv, later_mv, later_class_mv


def residue_mv(later_mv, cell=CHECKED_CELL):
    line = later_mv[0] + (later_mv[CELLS - 1] - later_mv[0]) * cell / (CELLS - 1)
    return later_mv[cell] - line


def evaluate(text, cell="sample_array"):
    """Return the table, the class shifts, the later shift of each cell, its residue and each share's residue."""
    nets, capacitors = read_netlist(text, cell)
    if not capacitors:
        raise CouplingError(f"subcircuit {cell} holds no capacitor")
    table = couplings(nets, capacitors)
    class_mv, later_mv, later_class_mv = shifts(table)
    share_mv = {name: residue_mv([values[name] for values in later_class_mv]) for name in SHARES}
    return table, class_mv, later_mv, residue_mv(later_mv), share_mv


def report(table, class_mv, later_mv, residue, share_mv):
    names = [name for name, _, _, _ in CLASSES]
    header = "cell " + "".join(f"{name:>10s}" for name in names)

    print("coupling of each hold node to the other cells (aF)")
    print(header + f"{'hold pF':>10s}")
    for k, (total, classes) in enumerate(table):
        row = "".join(f"{1e18 * sum(classes[name]):10.1f}" for name in names)
        print(f"{k:4d} {row}{1e12 * total:10.4f}")

    swings = "".join(f"{swing:10.1f}" for _, _, swing, _ in CLASSES)
    print("held-value shift for each class's swing (mV)")
    print(header)
    print(f"{'V':>4s} {swings}")
    for k, values in enumerate(class_mv):
        print(f"{k:4d} " + "".join(f"{values[name]:10.4f}" for name in names))

    print("shift after each sample from the cells sampled later and from the rail (mV)")
    for k, value in enumerate(later_mv):
        print(f"later_edges_mv_cell{k} = {value:.5f}")
    print(f"coupling_residue_mv = {residue:.5f}")
    for name in SHARES:
        print(f"{name}_residue_mv = {share_mv[name]:.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the extracted coupling into the hold nodes.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="sample_array")
    args = parser.parse_args(argv)

    path = Path(args.netlist)
    print(f"coupling: {path}, subcircuit {args.cell}")
    try:
        if not path.is_file():
            raise CouplingError(f"{path}: no such file")
        results = evaluate(path.read_text(errors="replace"), args.cell)
    except CouplingError as error:
        print(f"coupling: FAIL: {error}")
        return 2
    report(*results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
