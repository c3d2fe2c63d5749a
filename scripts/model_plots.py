"""Transfer curve and INL plots of the linearity bench"""

import argparse
import csv
from pathlib import Path

from .measure import MeasureError


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run the linearity bench at that corner first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    return rows


def plot(folders, table, x_name, y_name, x_label, y_label, title, path, step=False):
    """One line per corner from a CSV of each corner's run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, folder in folders.items():
        rows = read_rows(folder / table)
        x = [float(row[x_name]) for row in rows]
        y = [float(row[y_name]) for row in rows]
        if step:
            axes.step(x, y, where="post", label=corner, linewidth=0.8)
        else:
            axes.plot(x, y, label=corner, linewidth=0.8)
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.set_title(f"{title} at {', '.join(folders)}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/model_plots", help="folder with one signoff sim output per corner")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()
    folders = {corner: Path(args.runs) / corner / "spec" / "linearity" / corner for corner in args.corners}

    plot(folders, "transfer.csv", "input_v", "code", "rail (V)", "code", "Model transfer curve", Path(args.doc) / "transfer.png",
         step=True)
    plot(folders, "inl.csv", "code", "inl_lower_lsb", "code", "INL (LSB), endpoint line", "Model INL",
         Path(args.doc) / "inl.png")


if __name__ == "__main__":
    main()
