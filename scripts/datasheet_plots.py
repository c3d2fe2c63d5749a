"""Settling plot and aperture table for the datasheet"""

import argparse
import csv
import re
from pathlib import Path

from . import measure

CORNERS = ("tt", "slow_cold", "fast_hot")
FIGURE = re.compile(r"^(aperture_\w+_ps)\s*=\s*(" + measure.NUMBER + r")\s*$")


def read_settling(path):
    """Time after the step, rail and held node of the settling run, as three lists."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise measure.MeasureError(f"{path} holds no samples")
    try:
        return [[float(row[key]) for row in rows] for key in ("time_after_step_s", "rail_v", "hold_v")]
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"{path} is garbled: {error}") from None


def read_aperture(text):
    """The aperture figures that the aperture bench printed, by name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    needed = [f"aperture_cell{k}_ps" for k in range(8)] + ["aperture_mean_ps", "aperture_spread_ps"]
    if missing := [name for name in needed if name not in found]:
        raise measure.MeasureError(f"no value for {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="folder with one signoff sim output folder for each corner")
    parser.add_argument("--png", type=Path, default=Path("doc/settling.png"))
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # plot the held node after the step at each corner
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    print("corner     mean_ps  spread_ps  " + "  ".join(f"cell{k}" for k in range(8)))
    for corner in CORNERS:
        folder = args.runs / corner / "spec" / "aperture" / corner
        time, rail, hold = read_settling(folder / "settling.csv")
        axes.plot([value * 1e9 for value in time], hold, label=f"held node, {corner}")
        figures = read_aperture((folder / "command.log").read_text())
        cells = "  ".join(f"{figures[f'aperture_cell{k}_ps']:5.0f}" for k in range(8))
        print(f"{corner:9s}  {figures['aperture_mean_ps']:7.1f}  {figures['aperture_spread_ps']:9.1f}  {cells}")
    axes.plot([value * 1e9 for value in time], rail, color="0.6", linestyle="--", label=f"rail, {corner}")
    axes.set_xlabel("time after the rail step (ns)")
    axes.set_ylabel("volts")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    plt.close(figure)
    print(f"plot written to {args.png}")


if __name__ == "__main__":
    main()
