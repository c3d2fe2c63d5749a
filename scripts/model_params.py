"""Model parameters from block runs"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import capture, decks, measure, spice

CENTRE = 0.9
LEVELS = (1.34, 1.28, 1.18, 1.06, 0.90, 0.74, 0.60, 0.44)
# The ramp runs on after release until the cell's crossing: 1.28 V crosses near the top codes, 0.90 V in the
# middle, and 0.44 V below the window, so that the bottom run also traces the ramp over every code.
RAMP_RUNS = {1: 400e-9, 4: 1800e-9, 7: 3100e-9}
TABLE_CELL = 7
FIRST_SAMPLE = 500e-9
READ_START = 700e-9
RESET_OFF, SELECT_ON, RELEASE = 20e-9, 30e-9, 120e-9
MUX_SLOT = 150e-9
TABLE_STEP = 10e-9
DC_LEVELS = (0.5, 0.9, 1.3)
LINE_SKIP = 100e-9
TITLE = "housnap model parameters"
NAME = re.compile(r"[a-z][a-z0-9_]*")


class ParameterError(Exception):
    pass


# Bench tops

def slots():
    """Start and end of each cell's read, in cell order."""
    times, start = [], READ_START
    for cell in range(8):
        end = start + (RELEASE + RAMP_RUNS[cell] if cell in RAMP_RUNS else MUX_SLOT)
        times.append((start, end))
        start = end
    return times


def blocks_top(vdd, vddl, iref, vrst):
    """One burst of LEVELS, then every cell read onto the bus with the bench in place of the logic."""
    _, rail, phases = decks.burst(FIRST_SAMPLE, list(LEVELS))
    reads = slots()
    edges = {name: [] for name in decks.CONTROLS}
    for cell, (start, end) in enumerate(reads):
        edges["bus_rst"] += [start + RESET_OFF, end]
        edges[f"sel{cell}"] += [start + SELECT_ON, end]
        if cell in RAMP_RUNS:
            edges["ramp_rst"] += [start + RELEASE, end]
    lines = [decks.supplies(vdd, vddl, iref, vrst), f"vrail rail_source 0 {decks.pwl(rail)}",
             f"rrail rail_source rail {decks.RAIL_IMPEDANCE}", ""]
    lines += [decks.drivers(f"phase{k}", decks.pwl(decks.pulse_points(vddl, phases[k]))) for k in range(8)]
    for name in decks.CONTROLS:
        starts_high = name in ("bus_rst", "ramp_rst")
        lines.append(decks.drivers(name, decks.pwl(decks.pulse_points(vddl, edges[name], vddl if starts_high else 0.0))))
    lines += ["", decks.dut()]

    # held values, bus values and ramp crossings
    lines += [f".meas tran held{k} find v(xdut.xarray.hold{k}) at={READ_START - 10e-9:.6g}" for k in range(8)]
    for cell, (start, _) in enumerate(reads):
        lines += [f".meas tran before{cell} find v(xdut.xarray.hold{cell}) at={start + SELECT_ON - 1e-9:.6g}",
                  f".meas tran bus{cell} find v(xdut.bus) at={start + RELEASE - 1e-9:.6g}"]
        if cell in RAMP_RUNS:
            release = start + RELEASE
            lines += [f".meas tran reset{cell} find v(xdut.ramp) at={release - 1e-9:.6g}",
                      f".meas tran cross{cell} when v(xdut.ramp)=v(xdut.bus) fall=1 td={release:.6g}",
                      f".meas tran level{cell} find v(xdut.bus) when v(xdut.ramp)=v(xdut.bus) fall=1 td={release:.6g}",
                      f".meas tran out{cell} when v(comp_out)={vddl / 2:.6g} rise=1 td={release:.6g}"]
    release = reads[TABLE_CELL][0] + RELEASE
    lines += [f".meas tran ramp{index} find v(xdut.ramp) at={release + index * TABLE_STEP:.6g}" for index in range(table_points())]
    lines += [f".tran 50p {reads[-1][1]:.6g} 0 2n", ".end", ""]
    return "\n".join(lines)


def table_points():
    return int(round(RAMP_RUNS[TABLE_CELL] / TABLE_STEP)) + 1


def comparator_top(vdd, vddl, iref, vrst):
    """The comparator's static trip point at three bus levels, biased from a ramp generator held in reset."""
    lines = ["* supplies, bias and the ramp generator in reset",
             f"vvddh vddh 0 {vdd}", f"vvddl vddl 0 {vddl}", f"iiref vddh iref {iref:.6g}", f"vvrst vrst 0 {vrst}",
             f"vramp_rst ramp_rst 0 {vdd}", "vramp_rst_b ramp_rst_b 0 0",
             "xramp iref nbias ramp vrst ramp_rst ramp_rst_b vddh 0 ramp_generator", "", "* one comparator at each bus level",
             "vsweep sweep 0 0"]
    for index, level in enumerate(DC_LEVELS):
        lines += [f"vbus{index} bus{index} 0 {level}", f"eramp{index} ramp{index} bus{index} sweep 0 1",
                  f"xcomp{index} bus{index} ramp{index} nbias out{index} vddh vddl 0 comparator",
                  f"xload{index} out{index} 0 cparasitic c=5f"]
    lines += [".dc vsweep -0.03 0.03 1e-5"]
    lines += [f".meas dc trip{index} when v(out{index})={vddl / 2:.6g}" for index in range(len(DC_LEVELS))]
    lines += [".end", ""]
    return "\n".join(lines)


def noise_top(vdd):
    """The integrated .noise of a tracking cell, with its source and readout loads."""
    return "\n".join([
        "* a tracking cell held at DC", f"vvddh vddh 0 {vdd}", "vvss vss 0 0",
        f"vtrack track_drive 0 {vdd}", "vtrack_b track_b_drive 0 0",
        "rtrack track_drive track 300", "rtrack_b track_b_drive track_b 300",
        f"vrail rail_drive 0 {CENTRE} ac 1", "rrail rail_drive rail 20", "xrail_wire rail vss cparasitic c=100f",
        "xcell rail hold track track_b vddh vss hold_cell", "xmux_load hold vss cparasitic c=5f",
        ".control",
        "* Keep the sparse solver because KLU breaks noise analysis",
        "option sparse",
        "noise v(hold) vrail dec 20 1k 100G",
        "let sampler_noise_v = noise2.onoise_total",
        'echo "sampler_noise_v = $&sampler_noise_v"',
        ".endc", ".end", ""])


# Fits

def sampler_fit(rail, held):
    """Pedestal at CENTRE, gain and quadratic term of the held value against the rail, and the residue in volts."""
    rail, held = paired(rail, held, 4)
    offset = rail - CENTRE
    quadratic, gain, at_centre = np.polyfit(offset, held, 2)
    residue = held - np.polyval((quadratic, gain, at_centre), offset)
    return {"sampler_pedestal": at_centre - CENTRE, "sampler_gain": gain, "sampler_quadratic": quadratic}, np.max(np.abs(residue))


def bus_fit(held, bus, vrst):
    """Share of the held value that reaches the bus from the reset level, and the offset left on it."""
    held, bus = paired(held, bus, 3)
    gain, offset = np.polyfit(held - vrst, bus - vrst, 1)
    if not 0 < gain < 1:
        raise measure.MeasureError(f"bus gain {gain:.4f} is not a charge share")
    residue = bus - vrst - (gain * (held - vrst) + offset)
    return {"bus_gain": gain, "bus_offset": offset}, np.max(np.abs(residue))


def droop_fit(start, end, hold_time):
    """Droop rate at CENTRE (V/s) and its change per volt of held level, from cells held for hold_time seconds."""
    start, end = paired(start, end, 2)
    hold_time = np.asarray(hold_time, dtype=float)
    if hold_time.shape != start.shape or np.any(hold_time <= 0):
        raise measure.MeasureError("each droop needs a positive hold time")
    slope, rate = np.polyfit(start - CENTRE, (end - start) / hold_time, 1)
    return {"hold_droop": rate, "hold_droop_slope": slope}


def ramp_fit(volts, step, vrst, iref, crossing):
    """The ramp's line from LINE_SKIP after release up to its crossing, and its departure from that line.

    volts holds the ramp every `step` seconds from release. The line's slope per ampere of IREF and its start
    against the reset level make the line; the departure is tabulated at each sample, before the crossing.
    """
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size < 10 or not np.all(np.isfinite(volts)):
        raise measure.MeasureError("the ramp table needs at least ten finite samples")
    times = np.arange(volts.size) * step
    kept = times < crossing
    fitted = kept & (times >= LINE_SKIP)
    if fitted.sum() < 5:
        raise measure.MeasureError(f"the ramp crosses at {crossing * 1e9:.1f} ns, before its line can be fitted")
    slope, top = np.polyfit(times[fitted], volts[fitted], 1)
    if slope >= 0:
        raise measure.MeasureError("the ramp does not fall")
    departure = volts[kept] - (top + slope * times[kept])
    return {"ramp_line_offset": top - vrst, "ramp_slope_per_amp": -slope / iref, "ramp_table_step": -slope * step,
            "ramp_departure": list(departure)}


def comparator_fit(levels, offsets, bus, cross, out, ramp_slope):
    """Offset and delay at each crossing level, the offset interpolated from the static trip points.

    The ramp reaches bus + offset offset/ramp_slope seconds before it reaches the bus, so that time is added to
    the delay from the crossing to the output edge.
    """
    levels, offsets = paired(levels, offsets, 2)
    order = np.argsort(levels)
    bus = np.asarray(bus, dtype=float)
    delay_from_cross = np.asarray(out, dtype=float) - np.asarray(cross, dtype=float)
    if bus.shape != delay_from_cross.shape or bus.size < 2:
        raise measure.MeasureError("each crossing needs its bus level, crossing time and output edge")
    if np.any(delay_from_cross <= 0):
        raise measure.MeasureError("the comparator output rose before the ramp crossed the bus")
    offset_at = np.interp(bus, levels[order], offsets[order])
    delay = delay_from_cross + offset_at / ramp_slope
    order = np.argsort(bus)
    return {"comparator_level": list(bus[order]), "comparator_offset": list(offset_at[order]),
            "comparator_delay": list(delay[order])}


def paired(first, second, least):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1 or first.size < least:
        raise measure.MeasureError(f"need at least {least} paired values, got {first.size} and {second.size}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise measure.MeasureError("a value is not finite")
    return first, second


# Parameter file

def write_parameters(path, values, comments=()):
    """Write `name = value` lines; a list becomes name_0, name_1, ... after a name_points count."""
    lines = [f"# {TITLE}, written by scripts/model_params.py"] + [f"# {comment}" for comment in comments]
    counts = {}
    for name, value in values.items():
        if not NAME.fullmatch(name):
            raise ParameterError(f"bad parameter name {name!r}")
        if isinstance(value, (list, tuple)):
            count = table_name(name) + "_points"
            if count not in counts:
                counts[count] = len(value)
                lines.append(f"{count} = {len(value)}")
            elif counts[count] != len(value):
                raise ParameterError(f"table {name} has {len(value)} entries, its companions {counts[count]}")
            lines += [f"{name}_{index} = {number(entry)}" for index, entry in enumerate(value)]
        else:
            lines.append(f"{name} = {number(value)}")
    Path(path).write_text("\n".join(lines) + "\n")


def table_name(name):
    """The count that goes with a table: ramp_departure has ramp_table_points, comparator_level comparator_points."""
    return "ramp_table" if name.startswith("ramp_") else name.split("_")[0]


def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"value {value} is not finite")
    return f"{value:.9g}"


def read_parameters(path):
    """Read `name = value` lines into a dict; indexed names come back as lists. Fails on any unreadable line."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file {path} is missing")
    scalars, tables = {}, {}
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"([a-z][a-z0-9_]*)\s*=\s*(\S+)", text)
        if not match or not re.fullmatch(measure.NUMBER, match[2]):
            raise ParameterError(f"{path}:{number_}: unreadable line {line!r}")
        name, value = match[1], float(match[2])
        indexed = re.fullmatch(r"(.*)_(\d+)", name)
        if indexed and not name.endswith("_points"):
            tables.setdefault(indexed[1], {})[int(indexed[2])] = value
        elif name in scalars:
            raise ParameterError(f"{path}:{number_}: {name} given twice")
        else:
            scalars[name] = value
    for name, entries in tables.items():
        count = scalars.get(f"{table_name(name)}_points")
        if count is None or sorted(entries) != list(range(int(count))):
            raise ParameterError(f"{path}: table {name} does not hold exactly its {table_name(name)}_points entries")
        scalars[name] = [entries[index] for index in range(int(count))]
    return scalars


# Runs

def extract(blocks_log, comparator_log, noise_log, iref, vrst):
    """Every model parameter from the three block logs."""
    names = [f"{kind}{k}" for kind in ("held", "before", "bus") for k in range(8)]
    names += [f"{kind}{k}" for kind in ("reset", "cross", "level", "out") for k in RAMP_RUNS]
    names += [f"ramp{index}" for index in range(table_points())]
    found = measure.read_figures(blocks_log, names)
    reads = slots()
    values, residues = {}, {}

    # sampler, droop and bus
    held = [found[f"held{k}"] for k in range(8)]
    before = [found[f"before{k}"] for k in range(8)]
    fitted, residues["sampler"] = sampler_fit(LEVELS, held)
    values.update(fitted)
    late = [k for k in range(8) if reads[k][0] - READ_START > 1e-6]
    values.update(droop_fit([held[k] for k in late], [before[k] for k in late],
                            [reads[k][0] + SELECT_ON - 1e-9 - (READ_START - 10e-9) for k in late]))
    fitted, residues["bus"] = bus_fit(before, [found[f"bus{k}"] for k in range(8)], vrst)
    values.update(fitted)

    # ramp line and table
    release = reads[TABLE_CELL][0] + RELEASE
    crossing = found[f"cross{TABLE_CELL}"] - release
    ramp = ramp_fit([found[f"ramp{index}"] for index in range(table_points())], TABLE_STEP, vrst, iref, crossing)
    values["ramp_reset_drop"] = vrst - found[f"reset{TABLE_CELL}"]
    bus_at_release = found[f"bus{TABLE_CELL}"]
    values["bus_drift"] = (found[f"level{TABLE_CELL}"] - bus_at_release) / crossing

    # comparator
    trips = measure.read_figures(comparator_log, [f"trip{index}" for index in range(len(DC_LEVELS))])
    values.update(comparator_fit(DC_LEVELS, [trips[f"trip{index}"] for index in range(len(DC_LEVELS))],
                                 [found[f"level{k}"] for k in RAMP_RUNS], [found[f"cross{k}"] for k in RAMP_RUNS],
                                 [found[f"out{k}"] for k in RAMP_RUNS], ramp["ramp_slope_per_amp"] * iref))
    values["sampler_noise"] = measure.read_figures(noise_log, ["sampler_noise_v"])["sampler_noise_v"]
    values.update(ramp)
    return values, residues


def run_blocks(conditions, iref, vrst, name="blocks"):
    """The three block runs at the corner, side by side in their own folders; returns the parameters."""
    tops = {
        f"{name}_transient": blocks_top(conditions.vdd, conditions.vddl, iref, vrst),
        f"{name}_comparator": comparator_top(conditions.vdd, conditions.vddl, iref, vrst),
        f"{name}_noise": noise_top(conditions.vdd),
    }
    with ThreadPoolExecutor(len(tops)) as pool:
        logs = dict(zip(tops, pool.map(lambda item: spice.run(conditions.folder, item[0], conditions.deck(
            *item, noise=item[0].endswith("_noise"))), tops.items())))
    values, residues = extract(*logs.values(), iref, vrst)
    values = {"vddh": conditions.vdd, "vddl": conditions.vddl, **values}
    print(f"blocks: sampler gain {values['sampler_gain']:.5f}, pedestal {values['sampler_pedestal'] * 1e3:.3f} mV, "
          f"residue {residues['sampler'] * 1e3:.3f} mV", flush=True)
    print(f"blocks: bus gain {values['bus_gain']:.5f}, offset {values['bus_offset'] * 1e3:.3f} mV, "
          f"residue {residues['bus'] * 1e3:.3f} mV, drift {values['bus_drift'] * 1e-3:.4f} mV/us", flush=True)
    print(f"blocks: ramp {values['ramp_slope_per_amp'] * iref * 1e-6:.5f} V/us, largest departure "
          f"{max(map(abs, values['ramp_departure'])) * 1e3:.3f} mV over {len(values['ramp_departure'])} points", flush=True)
    print(f"blocks: comparator delay {', '.join(f'{delay * 1e9:.2f}' for delay in values['comparator_delay'])} ns, "
          f"offset {', '.join(f'{offset * 1e3:.3f}' for offset in values['comparator_offset'])} mV", flush=True)
    print(f"blocks: kT/C noise {values['sampler_noise'] * 1e6:.1f} uV rms", flush=True)
    return values


def iref_trim(conditions):
    """IREF that makes one count 3.125 mV at the rail, trimmed at 27 C as the capture bench trims it."""
    return capture.trim_iref(conditions)
