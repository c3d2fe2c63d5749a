"""Datasheet characteristics from a sign-off run"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff" / "housnap.limits.toml", ROOT / "signoff" / "housnap.toml"]
CORNERS = ("tt", "slow_cold", "fast_hot")
BEGIN = "<!-- characteristics begin -->"
END = "<!-- characteristics end -->"

# Rows of the table, in order: sign-off row, parameter, source
ROWS = [
    ("settling", "Settling error, rail source stepped 1.1 to 1.3 V 1.5 ns before the sampling instant found against that source", "extracted"),
    ("settling_1ns", "Settling error, the same step 1 ns before the same instant", "extracted"),
    ("tracking", "Held value against its best-fit line, 0.5 to 1.3 V", "extracted"),
    ("droop", "Held value drift over 25 us, fast_hot only", "extracted"),
    ("joining_kick", "Move of a sample as the next cell joins", "extracted"),
    ("cell_mismatch", "Cell-to-cell error, five mismatch samples at tt", "extracted"),
    ("ktc_noise", "Tracking cell noise against kT/C (.noise estimate)", "schematic"),
    ("ramp_linearity", "Ramp departure from its line", "schematic"),
    ("mux_supply_shift", "Bus value move, VDDH 3.0 to 3.6 V", "schematic"),
    ("comparator_recovery", "Comparator recovery at reset", "schematic"),
    ("whole_circuit", "Corrected error of the middle cell", "extracted array, schematic converter"),
    ("whole_circuit_mismatch", "Corrected error, five mismatch samples at tt", "extracted array, schematic converter"),
    ("readout_typical", "Corrected error of six cells, full readout, tt only", "extracted array, schematic converter"),
    ("supply", "Corrected code move, VDDH 3.0 to 3.6 V, tt at -40, 27, 125 C", "extracted array, schematic converter"),
    ("linearity", "INL after endpoint correction, all 256 codes", "model"),
    ("model_agreement", "Model against transistor codes, tt only", "model and transistors"),
    ("power", "Power while converting, tt only (logic part an estimate)", "extracted array, routed logic"),
]


class TableError(Exception):
    pass


def limits(configs=CONFIGS):
    """Limit text and unit of every row of the configurations."""
    found = {}
    for config in configs:
        for row in tomllib.loads(Path(config).read_text()).get("spec", []):
            bounds = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
            found[row["name"]] = (", ".join(bounds), row.get("unit", ""))
    return found


def read_values(text):
    """Values of each row by where they were taken, from the run's values.csv."""
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise TableError("values.csv has no row, where and value columns")
    values = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise TableError(f"row {row['row']} at {row['where']}: value {row['value']!r} is not a number") from None
        values.setdefault(row["row"], {})[row["where"]] = value
    return values


def spread(values):
    """Least, typical and greatest of one row's values.

    The typical is the value at tt alone. The least and greatest run over the three corners, and over the samples or
    temperatures of a row taken at tt only.
    """
    taken = {where: value for where, value in values.items()
             if where.split()[0] in CORNERS and (" " not in where or re.fullmatch(r"tt (sample \d+|temp=-?\d+)", where))}
    if not taken:
        raise TableError(f"no value at a sign-off corner among {', '.join(values)}")
    typical = values.get("tt")
    if typical is None:
        typical = values.get("tt temp=27")
    return min(taken.values()), typical, max(taken.values())


def number(value):
    return "" if value is None else f"{value:.3g}"


def table(values, bounds):
    """The characteristics as a Markdown table."""
    lines = ["| Parameter | Min | Typ | Max | Unit | Limit | Source |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for name, parameter, source in ROWS:
        if name not in values:
            raise TableError(f"the run has no value of row {name}")
        if name not in bounds:
            raise TableError(f"no configuration has a row {name}")
        least, typical, greatest = spread(values[name])
        limit, unit = bounds[name]
        lines.append(f"| {parameter} | {number(least)} | {number(typical)} | {number(greatest)} | {unit} | {limit} | {source} |")
    return "\n".join(lines)


def replace_section(document, text, run):
    """The document with the text between its markers replaced."""
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise TableError("the datasheet needs exactly one pair of characteristics markers")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    note = f"<!-- written by scripts/datasheet_tables.py from {run} -->"
    return f"{head}{BEGIN}\n{note}\n\n{text}\n\n{END}{tail}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="values.csv of a signoff run of signoff/housnap.toml")
    parser.add_argument("--run", required=True, help="name of the run, written into the datasheet")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    arguments = parser.parse_args()
    text = table(read_values(arguments.values.read_text()), limits())
    arguments.datasheet.write_text(replace_section(arguments.datasheet.read_text(), text, arguments.run))
    print(f"datasheet_tables: {len(ROWS)} rows from {arguments.values} into {arguments.datasheet}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        sys.exit(1)
