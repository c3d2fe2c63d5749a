"""Tracking linearity and pedestal supply slope"""

import os
import sys

import numpy as np

LEVELS = 17
CORNER_RUN = 0
SUPPLY_RUNS = (1, 2)


class TrackError(Exception):
    pass


def read_samples(text):
    """Return {run: [(supply, rail, held), ...]} from the track_sample lines of a log."""
    samples = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "track_sample":
            continue
        if len(fields) != 5:
            raise TrackError(f"line {number}: expected run, supply, rail and held value: {line!r}")
        try:
            run = int(fields[1])
            values = tuple(float(field) for field in fields[2:])
        except ValueError as error:
            raise TrackError(f"line {number}: {error}") from None
        if not all(np.isfinite(values)):
            raise TrackError(f"line {number}: value is not finite: {line!r}")
        samples.setdefault(run, []).append(values)
    return samples


def nonlinearity_mv(rail, held):
    """Largest departure of held from its least-squares line over rail, in mV."""
    rail = np.asarray(rail, dtype=float)
    held = np.asarray(held, dtype=float)
    if rail.size < 3 or rail.shape != held.shape:
        raise TrackError(f"need at least three paired levels, got {rail.size} and {held.size}")
    if np.ptp(rail) <= 0:
        raise TrackError("rail levels do not span a range")
    slope, offset = np.polyfit(rail, held, 1)
    residue = held - (slope * rail + offset)
    return 1e3 * float(np.max(np.abs(residue)))


def pedestal_slope_mv_per_v(first, second):
    """Held value against supply at each level, in mV/V; returns the one of largest magnitude, signed."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 2 or first.shape[1] != 3:
        raise TrackError("supply runs must hold the same levels as (supply, rail, held)")
    if np.max(np.abs(first[:, 1] - second[:, 1])) > 1e-3:
        raise TrackError("supply runs were taken at different rail levels")
    supply_step = second[:, 0] - first[:, 0]
    if np.min(np.abs(supply_step)) < 0.1:
        raise TrackError("supply runs are not at two distinct supplies")
    slopes = 1e3 * (second[:, 2] - first[:, 2]) / supply_step
    return float(slopes[np.argmax(np.abs(slopes))])


def evaluate(text):
    samples = read_samples(text)
    for run in (CORNER_RUN,) + SUPPLY_RUNS:
        count = len(samples.get(run, []))
        if count != LEVELS:
            raise TrackError(f"run {run}: expected {LEVELS} samples, found {count}")
    corner = np.array(samples[CORNER_RUN])
    return {
        "nonlinearity_mv": nonlinearity_mv(corner[:, 1], corner[:, 2]),
        "pedestal_slope_mv_per_v": pedestal_slope_mv_per_v(
            samples[SUPPLY_RUNS[0]], samples[SUPPLY_RUNS[1]]
        ),
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = os.path.join(directory, "run.log")
    print(f"reading {path}")
    try:
        with open(path, encoding="utf-8", errors="replace") as log:
            figures = evaluate(log.read())
    except (OSError, TrackError) as error:
        print(f"track post failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
