"""Supply terms of the ramp and comparator"""

import math
import os
import sys

SUPPLIES = (3.0, 3.3, 3.6)
SUPPLY_TOLERANCE = 0.01
# The comparator bench holds the bus at 1.30 V and 0.50 V
BUS_SPREAD = 0.4
BUS_TOLERANCE = 0.01


class SupplyError(Exception):
    pass


def supply_name(supply):
    return f"{supply:.1f}".replace(".", "v")


def read_rows(text, tag, count):
    """Return the numbers of every line that starts with tag, each with exactly count of them."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != count + 1:
            raise SupplyError(f"line {number}: expected {count} numbers after {tag}: {line!r}")
        try:
            values = tuple(float(field) for field in fields[1:])
        except ValueError as error:
            raise SupplyError(f"line {number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise SupplyError(f"line {number}: value is not finite: {line!r}")
        rows.append(values)
    return rows


def by_supply(rows):
    """Group rows by the supply point in their first number; rows at other supplies are returned apart."""
    grouped = {supply: [] for supply in SUPPLIES}
    others = []
    for row in rows:
        nearest = min(SUPPLIES, key=lambda supply: abs(row[0] - supply))
        if abs(row[0] - nearest) <= SUPPLY_TOLERANCE:
            grouped[nearest].append(row)
        else:
            others.append(row)
    return grouped, others


def signed_largest(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def ramp_figures(text):
    """Ramp level at each supply, and its shift from 3.0 to 3.6 V in mV."""
    grouped, others = by_supply(read_rows(text, "ramp_supply", 2))
    levels = {}
    for supply, rows in grouped.items():
        if len(rows) != 1:
            raise SupplyError(f"expected one ramp run at {supply} V, found {len(rows)}")
        levels[supply] = rows[0][1]
    figures = {f"ramp_level_{supply_name(supply)}_v": level for supply, level in levels.items()}
    figures["ramp_shift_mv"] = 1e3 * (levels[3.6] - levels[3.0])
    return figures, [row[0] for row in others]


def comparator_figures(text):
    """Trip point against the bus at each supply and bus level, and its largest shift from 3.0 to 3.6 V."""
    grouped, others = by_supply(read_rows(text, "comparator_supply", 3))
    trips = {}
    buses = {}
    for supply, rows in grouped.items():
        if len(rows) != 2:
            raise SupplyError(f"expected a low and a high bus at {supply} V, found {len(rows)} cases")
        low, high = sorted(rows, key=lambda row: row[1])
        if high[1] - low[1] < BUS_SPREAD:
            raise SupplyError(f"bus levels {low[1]} and {high[1]} V at {supply} V are not the range's ends")
        trips[supply] = {"low": low[2], "high": high[2]}
        buses[supply] = {"low": low[1], "high": high[1]}

    # Check that every supply saw the same bus levels
    for case in ("low", "high"):
        levels = [buses[supply][case] for supply in SUPPLIES]
        if max(levels) - min(levels) > BUS_TOLERANCE:
            raise SupplyError(f"the {case} bus differs between supplies: {levels}")

    figures = {}
    for supply in SUPPLIES:
        for case in ("high", "low"):
            figures[f"trip_{case}_{supply_name(supply)}_mv"] = trips[supply][case]
    shifts = {case: trips[3.6][case] - trips[3.0][case] for case in ("high", "low")}
    figures["trip_shift_high_mv"] = shifts["high"]
    figures["trip_shift_low_mv"] = shifts["low"]
    figures["comparator_trip_shift_mv"] = signed_largest(shifts.values())
    return figures, [row[0] for row in others]


BENCHES = {"ramp": ramp_figures, "comparator": comparator_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m scripts.post_supply {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 1
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = os.path.join(directory, "run.log")
    print(f"reading {path}")
    try:
        with open(path, encoding="utf-8", errors="replace") as log:
            figures, others = BENCHES[argv[0]](log.read())
    except (OSError, SupplyError) as error:
        print(f"{argv[0]} supply post failed: {error}", file=sys.stderr)
        return 1
    for supply in others:
        print(f"the corner's own run at {supply:g} V is not a supply point and is left out")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
