"""Conversion figures from ngspice logs"""

import math
import re

LSB = 3.125e-3
CLOCK_PERIOD = 10e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CODE_LINE = re.compile(r"HOUSNAP_CODE cell=(\d+) code=(\d+) over=([01]) under=([01]) time_ns=(" + NUMBER + r")\s*$")


class MeasureError(Exception):
    pass


def read_figures(text, names):
    """Values of `name = number` lines, for each name asked; a failed or missing one is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1].lower() in names:
            if not re.fullmatch(NUMBER, match[2]):
                raise MeasureError(f"{match[1]} is not a number: {line.strip()}")
            found[match[1].lower()] = float(match[2])
        failed = re.match(r"\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", line, re.I)
        if failed and failed[1].lower() in names:
            raise MeasureError(f"measure {failed[1]} failed")
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return found


def read_codes(text):
    """Codes that the control logic reported, by cell."""
    codes = {}
    for line in text.splitlines():
        if "HOUSNAP_CODE" not in line:
            continue
        match = CODE_LINE.search(line)
        if not match:
            raise MeasureError(f"unreadable code line: {line.strip()}")
        cell = int(match[1])
        if cell in codes:
            raise MeasureError(f"cell {cell} reported twice")
        code = int(match[2])
        if not 0 <= cell <= 7 or not 0 <= code <= 255:
            raise MeasureError(f"code line out of range: {line.strip()}")
        codes[cell] = {"code": code, "over": match[3] == "1", "under": match[4] == "1", "time_ns": float(match[5])}
    return codes


def crossing_counts(text, cells, delay, codes=None):
    """Time from each ramp release to the comparator's crossing, in clock counts, by cell.

    The capture's probe gives release K and crossing K of the K-th conversion, and the readout converts the cells in
    order. `delay` is the probe's own lag behind the comparator output. Each crossing must lie after its release and
    before the next release, and with the codes given, each cell's code must come after its crossing and before the
    next release.
    """
    cells = sorted(cells)
    count = len(cells)
    found = read_figures(text, [f"{kind}{index}" for kind in ("release", "crossing") for index in range(1, count + 1)])
    releases = [found[f"release{index}"] for index in range(1, count + 1)] + [math.inf]
    crossings = [found[f"crossing{index}"] - delay for index in range(1, count + 1)]
    counts = {}
    for index, cell in enumerate(cells):
        if not releases[index] < crossings[index] < releases[index + 1]:
            raise MeasureError(f"crossing {index + 1} at {crossings[index] * 1e9:.3f} ns does not lie between its release at "
                               f"{releases[index] * 1e9:.3f} ns and the next")
        if codes is not None:
            if cell not in codes:
                raise MeasureError(f"no code for cell {cell}")
            reported = codes[cell]["time_ns"] * 1e-9
            if not crossings[index] < reported < releases[index + 1]:
                raise MeasureError(f"cell {cell}'s code at {reported * 1e9:.3f} ns does not follow crossing {index + 1}")
        counts[cell] = (crossings[index] - releases[index]) / CLOCK_PERIOD
    return counts


def staircase(top=1.28, bottom=0.52, steps=8):
    """Rail levels of the capture, cell 0 first."""
    return [top + (bottom - top) * index / (steps - 1) for index in range(steps)]


def two_point(code_a, volts_a, code_b, volts_b):
    """Volts per code and offset of the line through two correction points."""
    if code_a == code_b:
        raise MeasureError(f"both correction cells read code {code_a}")
    slope = (volts_b - volts_a) / (code_b - code_a)
    return slope, volts_a - slope * code_a


def corrected(code, line):
    slope, offset = line
    return offset + slope * code


def in_window(codes, cells):
    """Fail unless every cell was converted without a flag."""
    for cell in cells:
        if cell not in codes:
            raise MeasureError(f"cell {cell} was not converted")
        if codes[cell]["over"] or codes[cell]["under"]:
            raise MeasureError(f"cell {cell} is outside the code window")


def correction_line(codes, levels, low, high):
    """The two-point line through the correction cells, which must both read inside the window."""
    in_window(codes, (low, high))
    return two_point(codes[low]["code"], levels[low], codes[high]["code"], levels[high])


def capture_error(codes, levels, checked, low, high):
    """Corrected error of the checked cell in nominal LSB, signed, and the volts per code."""
    in_window(codes, (checked,))
    line = correction_line(codes, levels, low, high)
    return (corrected(codes[checked]["code"], line) - levels[checked]) / LSB, line[0]


def window_ends(line):
    """The lowest input that reads code 0 and the highest that reads code 255, on a correction line."""
    slope, _ = line
    if slope <= 0:
        raise MeasureError(f"codes fall as the input rises ({slope * 1e3:.4f} mV per code)")
    return corrected(-0.5, line), corrected(255.5, line)


def centred_reset(vrst, low, high, centre=0.9, floor=1.32):
    """The reset level that puts the middle of the code window on `centre`; the window moves with the reset level.

    The reset level never goes below `floor`, 20 mV above the highest input, which the comparator needs to recover
    before the ramp starts. The lead of the logic puts the window low enough that the trim only raises it.
    """
    if not low < centre < high:
        raise MeasureError(f"window {low:.4f} to {high:.4f} V does not hold {centre} V")
    return max(floor, vrst + centre - (low + high) / 2)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values or any(math.isnan(value) for value in values):
        raise MeasureError("no value to pick from")
    return max(values, key=abs)


def iref_from_codes(iref, codes, levels, low, high):
    """The IREF that makes one code LSB at the rail, from two known levels converted at `iref`.

    The volts per code at the rail follow the ramp's slope, which follows IREF.
    """
    slope, _ = correction_line(codes, levels, low, high)
    if slope <= 0:
        raise MeasureError(f"codes fall as the input rises ({slope * 1e3:.4f} mV per code)")
    return iref * LSB / slope


def reset_from_codes(vrst, codes, levels, low, high):
    """The reset level that centres the code window, from two known levels converted at `vrst`; also the window."""
    ends = window_ends(correction_line(codes, levels, low, high))
    return centred_reset(vrst, *ends), ends


def readout_time(text):
    """Time from busy rising to busy falling in a capture log."""
    figures = read_figures(text, ["readout_begin", "readout_end"])
    if figures["readout_end"] <= figures["readout_begin"]:
        raise MeasureError("busy falls before it rises")
    return figures["readout_end"] - figures["readout_begin"]
