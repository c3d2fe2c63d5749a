"""Transfer curve, INL and DNL of the model"""

import csv
import re

import numpy as np

from .measure import NUMBER, MeasureError

UNDER, OVER = -1, 256
CODE_LINE = re.compile(rf"MODEL_CODE input_v=({NUMBER}) cell=(\d+) code=(\d+) over=([01]) under=([01]) expected=(-?\d+)\s*$")
DONE_LINE = re.compile(r"MODEL_DONE conversions=(\d+) codes=(\d+)\s*$")
CROSSING_LINE = re.compile(rf"MODEL_CROSSING cell=(\d+) after_release_ns=({NUMBER}|none)\s*$")


def level(code, over, under):
    """A code on one scale with its flags: UNDER below code 0, OVER above code 255."""
    if over and under:
        raise MeasureError("a code cannot be both over and under")
    return OVER if over else UNDER if under else code


def read_conversions(text):
    """The model's conversions in order, as (input volts, cell, code with flags, expected code)."""
    conversions, done = [], None
    for line in text.splitlines():
        if "MODEL_ERROR" in line or line.startswith(("FATAL", "ERROR")):
            raise MeasureError(f"model run failed: {line.strip()}")
        if "MODEL_CODE" in line:
            match = CODE_LINE.search(line)
            if not match or not 0 <= int(match[3]) <= 255 or not 0 <= int(match[2]) <= 7:
                raise MeasureError(f"unreadable model code line: {line.strip()}")
            conversions.append((float(match[1]), int(match[2]), level(int(match[3]), match[4] == "1", match[5] == "1"),
                                int(match[6])))
        elif "MODEL_DONE" in line:
            done = DONE_LINE.search(line)
            if not done:
                raise MeasureError(f"unreadable end line: {line.strip()}")
    if done is None:
        raise MeasureError("the model run did not finish")
    if int(done[2]) != len(conversions):
        raise MeasureError(f"the model reported {done[2]} codes, {len(conversions)} were read")
    return conversions


def read_crossings(text):
    """The model comparator's first rise after each ramp release, in order, as (cell, ns or None when it never rose)."""
    crossings = []
    for line in text.splitlines():
        if "MODEL_CROSSING" not in line:
            continue
        match = CROSSING_LINE.search(line)
        if not match or not 0 <= int(match[1]) <= 7:
            raise MeasureError(f"unreadable model crossing line: {line.strip()}")
        time = None if match[2] == "none" else float(match[2])
        if time is not None and time <= 0:
            raise MeasureError(f"the model comparator rose before its ramp release: {line.strip()}")
        crossings.append((int(match[1]), time))
    return crossings


def transitions(inputs, codes):
    """Input level of each code edge, from a sweep in even steps that starts under and ends over.

    Edge k lies below code k, so edge 0 is the under flag's and edge 256 the over flag's. Each edge is half a step
    below the first input of the count that reads at least k, which is the same for a monotonic sweep and tolerant of
    noise near an edge.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or inputs.shape != codes.shape or inputs.size < 3:
        raise MeasureError("the sweep needs paired inputs and codes")
    steps = np.diff(inputs)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps.mean():
        raise MeasureError("the sweep inputs must rise in even steps")
    if np.any((codes < UNDER) | (codes > OVER)):
        raise MeasureError("a code lies outside the flags")
    if codes[0] != UNDER or codes[-1] != OVER:
        raise MeasureError(f"the sweep must start under and end over, it runs from {codes[0]} to {codes[-1]}")
    return inputs[0] + (np.array([np.sum(codes < edge) for edge in range(OVER + 1)]) - 0.5) * steps.mean()


def linearity(edges):
    """INL at each of the 257 edges and DNL of each of the 256 codes, in LSB of the endpoint line, and that LSB."""
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (OVER + 1,):
        raise MeasureError(f"need {OVER + 1} edges, got {edges.size}")
    lsb = (edges[-1] - edges[0]) / OVER
    if lsb <= 0:
        raise MeasureError("the last edge does not lie above the first")
    inl = (edges - edges[0]) / lsb - np.arange(OVER + 1)
    dnl = np.diff(edges) / lsb - 1
    return inl, dnl, lsb


def codes_found(codes):
    return len({int(code) for code in codes if 0 <= code <= 255})


def largest(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite value to pick from")
    return float(np.max(np.abs(values)))


def code_difference(first, second):
    """Largest code difference between two readouts of the same cells, flags counted beyond the codes."""
    if not first or sorted(first) != sorted(second):
        raise MeasureError(f"the readouts hold different cells: {sorted(first)} and {sorted(second)}")
    def scale(entry):
        return level(entry["code"], entry["over"], entry["under"])

    return max(abs(scale(first[cell]) - scale(second[cell])) for cell in first)


def write_curve(path, conversions):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["input_v", "cell", "code", "flag"])
        for volts, cell, code, _ in conversions:
            flag = "over" if code == OVER else "under" if code == UNDER else ""
            writer.writerow([f"{volts:.7f}", cell, min(max(code, 0), 255), flag])


def write_codes(path, edges, inl, dnl):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "lower_edge_v", "upper_edge_v", "dnl_lsb", "inl_lower_lsb", "inl_upper_lsb"])
        for code in range(OVER):
            writer.writerow([code, f"{edges[code]:.7f}", f"{edges[code + 1]:.7f}", f"{dnl[code]:.4f}", f"{inl[code]:.4f}",
                             f"{inl[code + 1]:.4f}"])
