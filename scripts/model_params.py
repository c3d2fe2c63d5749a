"""Model parameters from block runs"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import aperture, capture, decks, measure, spice

CENTRE = 0.9
CELLS = 8
LEVELS = (1.34, 1.28, 1.18, 1.06, 0.90, 0.74, 0.60, 0.44)
# The ramp runs on after release until the cell's crossing: 1.28 V crosses near the top codes, 0.90 V in the
# middle, and 0.44 V below the window, so that the bottom run also traces the ramp over every code.
RAMP_RUNS = {1: 400e-9, 4: 1800e-9, 7: 3100e-9}
TABLE_CELL = 7
FIRST_SAMPLE = 500e-9
READ_START = 700e-9
# The control's ticks 2, 3 and 6: bus reset off, select, ramp release
RESET_OFF, SELECT_ON, RELEASE = 20e-9, 30e-9, 60e-9
MUX_SLOT = 150e-9
TABLE_STEP = 10e-9
DC_LEVELS = (0.5, 0.9, 1.3)
LINE_SKIP = 100e-9
# The sampler's runs: the aperture bench's four bursts on a coarse time step, each cell's held value read once its
# burst has ended as well, and seventeen rail levels sampled by one cell in turn.
SAMPLER_STEPS = (10e-12, 2e-9)
SETTLED_AFTER = 15e-9
DEPARTURE_CELL = capture.CHECKED
DEPARTURE_LEVELS = tuple(round(0.5 + 0.05 * index, 4) for index in range(17))
DEPARTURE_START, DEPARTURE_PERIOD = 200e-9, 20e-9
DEPARTURE_READ, DEPARTURE_MOVE = 12e-9, 13e-9
# Three runs at a time: the transient takes about as long as all the others together.
BLOCK_JOBS = 3
TITLE = "housnap model parameters"
NAME = re.compile(r"[a-z][a-z0-9_]*")
# Each table's entries are NAME_0, NAME_1, ... after the count that it shares with its companions
COUNTS = {
    "sampler_offset": "sampler_cells", "sampler_gain": "sampler_cells", "sampler_aperture": "sampler_cells",
    "sampler_feedthrough": "sampler_cells", "sampler_departure": "sampler_table_points",
    "ramp_departure": "ramp_table_points",
    "comparator_level": "comparator_points", "comparator_offset": "comparator_points", "comparator_delay": "comparator_points",
}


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
    # Hold the step to 0.5 ns: with 2 ns, the power-up at slow_cold stopped with a timestep too small on vddh once the
    # ramp's cascode was shorted.
    lines += [f".tran 50p {reads[-1][1]:.6g} 0 0.5n", ".end", ""]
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


def sampler_tops(conditions):
    """The aperture bench's four bursts, with each cell's held value also read once the burst has ended."""
    settled = aperture.samples()[-1] + SETTLED_AFTER
    extra = [f".meas tran settled{k} find v(xdut.xarray.hold{k}) at={settled:.6g}" for k in range(CELLS)]
    rails = {"rising": aperture.slewing(aperture.SLEW), "falling": aperture.slewing(-aperture.SLEW),
             "static_low": aperture.static(aperture.STATIC[0]), "static_high": aperture.static(aperture.STATIC[1])}
    return {name: aperture.top(conditions, rail, extra, SAMPLER_STEPS) for name, rail in rails.items()}


def departure_samples():
    return [DEPARTURE_START + DEPARTURE_PERIOD * index for index in range(len(DEPARTURE_LEVELS))]


def departure_top(vdd, vddl):
    """DEPARTURE_LEVELS sampled by one cell in turn, the other cells holding, each read before the rail moves on."""
    samples = departure_samples()
    on, full = decks.SUPPLY_RAMP
    rail = [(0, 0), (on, 0), (full, DEPARTURE_LEVELS[0])]
    for index in range(1, len(samples)):
        moved = samples[index - 1] + DEPARTURE_MOVE
        rail += [(moved, DEPARTURE_LEVELS[index - 1]), (moved + decks.EDGE, DEPARTURE_LEVELS[index])]
    edges = [time for sample in samples for time in (sample - decks.PHASE_WIDTH, sample)]
    lines = [decks.supplies(vdd, vddl, capture.IREF), f"vrail rail_source 0 {decks.pwl(rail)}",
             f"rrail rail_source rail {decks.RAIL_IMPEDANCE}", ""]
    lines += [decks.drivers(f"phase{k}", decks.pwl(decks.pulse_points(vddl, edges)) if k == DEPARTURE_CELL else "dc 0")
              for k in range(CELLS)]
    lines += aperture.resting_controls(vddl)
    lines += ["", decks.dut()]
    lines += [f".meas tran sampled{index} find v(xdut.xarray.hold{DEPARTURE_CELL}) at={sample + DEPARTURE_READ:.6g}"
              for index, sample in enumerate(samples)]
    lines += [f".tran {SAMPLER_STEPS[0]:.6g} {samples[-1] + DEPARTURE_READ + 5e-9:.6g} 0 {SAMPLER_STEPS[1]:.6g}", ".end", ""]
    return "\n".join(lines)


# Fits

def departure_fit(rail, held):
    """The sampler's departure from its best-fit line at rail levels in even steps, as a table from the lowest level."""
    rail, held = paired(rail, held, 5)
    steps = np.diff(rail)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6:
        raise measure.MeasureError("the departure levels must rise in even steps")
    slope, intercept = np.polyfit(rail, held, 1)
    if not 0.5 < slope < 1.5:
        raise measure.MeasureError(f"held values rise {slope:.4f} V a volt of rail, which is no sampler")
    departure = held - (intercept + slope * rail)
    return {"sampler_table_start": rail[0], "sampler_table_step": float(np.mean(steps)), "sampler_departure": list(departure)}


def departure_at(table, volts):
    """The tabulated departure at volts, interpolated and flat beyond the table, as the model takes it."""
    levels = table["sampler_table_start"] + table["sampler_table_step"] * np.arange(len(table["sampler_departure"]))
    return np.interp(volts, levels, table["sampler_departure"])


def cell_fit(levels, held, table):
    """Each cell's offset at CENTRE and gain from its held values at two rail levels, less the common departure.

    held holds one row of eight cells for each of the two levels.
    """
    levels = np.asarray(levels, dtype=float)
    held = np.asarray(held, dtype=float)
    if levels.shape != (2,) or held.shape != (2, CELLS) or not np.all(np.isfinite(held)):
        raise measure.MeasureError(f"need the eight cells' held values at two levels, got {held.shape}")
    if abs(levels[1] - levels[0]) < 0.1:
        raise measure.MeasureError("the two levels lie too close for a gain")
    line = held - departure_at(table, levels)[:, None]
    gain = (line[1] - line[0]) / (levels[1] - levels[0])
    if np.any((gain < 0.5) | (gain > 1.5)):
        raise measure.MeasureError(f"cell gains {np.round(gain, 4)} are not a sampler's")
    offset = line[0] + gain * (CENTRE - levels[0]) - CENTRE
    return {"sampler_offset": list(offset), "sampler_gain": list(gain)}


def held_model(values, volts):
    """Each cell's held value at the rail levels volts (one for each cell) by the model's sampler line and table."""
    volts = np.asarray(volts, dtype=float)
    return (CENTRE + np.asarray(values["sampler_offset"]) + np.asarray(values["sampler_gain"]) * (volts - CENTRE)
            + departure_at(values, volts))


def feedthrough_fit(sampled, final, settled, expected):
    """The share of the rail's later moves that each held value keeps, by least squares over the runs.

    Each argument has one row for each run and one column for each cell: the rail at the sampling instant, the rail
    at the end, the held value read at the end and the held value that the static model gives for the sampled rail.
    """
    arrays = [np.asarray(values, dtype=float) for values in (sampled, final, settled, expected)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 2 or arrays[0].shape[1] != CELLS:
        raise measure.MeasureError("each run needs the eight cells' sampled, final, settled and expected values")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise measure.MeasureError("a value is not finite")
    swing = arrays[1] - arrays[0]
    power = np.sum(swing ** 2, axis=0)
    if np.any(power < 1e-6):
        raise measure.MeasureError("a cell saw no later move of the rail")
    return list(np.sum((arrays[2] - arrays[3]) * swing, axis=0) / power)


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
    """Write `name = value` lines; a list becomes name_0, name_1, ... after the count of its table."""
    lines = [f"# {TITLE}, written by scripts/model_params.py"] + [f"# {comment}" for comment in comments]
    counts = {}
    for name, value in values.items():
        if not NAME.fullmatch(name):
            raise ParameterError(f"bad parameter name {name!r}")
        if isinstance(value, (list, tuple)):
            count = count_name(name)
            if count not in counts:
                counts[count] = len(value)
                lines.append(f"{count} = {len(value)}")
            elif counts[count] != len(value):
                raise ParameterError(f"table {name} has {len(value)} entries, its companions {counts[count]}")
            lines += [f"{name}_{index} = {number(entry)}" for index, entry in enumerate(value)]
        else:
            lines.append(f"{name} = {number(value)}")
    Path(path).write_text("\n".join(lines) + "\n")


def count_name(name):
    """The count that goes with a table: ramp_departure has ramp_table_points, sampler_gain sampler_cells."""
    if name not in COUNTS:
        raise ParameterError(f"{name} is no table of the model")
    return COUNTS[name]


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
        count = scalars.get(count_name(name))
        if count is None or sorted(entries) != list(range(int(count))):
            raise ParameterError(f"{path}: table {name} does not hold exactly its {count_name(name)} entries")
        scalars[name] = [entries[index] for index in range(int(count))]
    return scalars


# Runs

def sampler_parameters(sampler_logs, departure_log):
    """Each cell's line, aperture delay and feedthrough from the four bursts, and the departure table from one cell."""
    names = [f"{kind}{k}" for kind in ("held", "fall", "settled") for k in range(CELLS)]
    runs = ("rising", "falling", "static_low", "static_high")
    if missing := [run for run in runs if run not in sampler_logs]:
        raise measure.MeasureError(f"no log of the sampler's {', '.join(missing)} run")
    found = {run: measure.read_figures(sampler_logs[run], names) for run in runs}

    def cells(run, kind):
        return [found[run][f"{kind}{k}"] for k in range(CELLS)]

    sampled = measure.read_figures(departure_log, [f"sampled{index}" for index in range(len(DEPARTURE_LEVELS))])
    values = departure_fit(DEPARTURE_LEVELS, [sampled[f"sampled{index}"] for index in range(len(DEPARTURE_LEVELS))])
    values.update(cell_fit(aperture.STATIC, [cells("static_low", "settled"), cells("static_high", "settled")], values))

    # aperture delays from the held values soon after each edge, as the aperture bench takes them
    falls = np.array(cells("rising", "fall"))
    delays = aperture.aperture_delays(cells("rising", "held"), cells("falling", "held"), cells("static_low", "held"),
                                      cells("static_high", "held"), list(falls), aperture.SLEW)
    values["sampler_aperture"] = list(delays)

    # the rail's later moves on the slewing runs
    rows = {"sampled": [], "final": [], "settled": [], "expected": []}
    for run, slope in (("rising", aperture.SLEW), ("falling", -aperture.SLEW)):
        times, levels = zip(*aperture.slewing(slope))
        rail = np.interp(falls + np.asarray(delays), times, levels)
        rows["sampled"].append(rail)
        rows["final"].append(np.full(CELLS, levels[-1]))
        rows["settled"].append(cells(run, "settled"))
        rows["expected"].append(held_model(values, rail))
    values["sampler_feedthrough"] = feedthrough_fit(rows["sampled"], rows["final"], rows["settled"], rows["expected"])
    return values


def extract(blocks_log, comparator_log, noise_log, sampler_logs, departure_log, iref, vrst):
    """Every model parameter from the block logs, and the residues of the fits."""
    names = [f"{kind}{k}" for kind in ("held", "before", "bus") for k in range(CELLS)]
    names += [f"{kind}{k}" for kind in ("reset", "cross", "level", "out") for k in RAMP_RUNS]
    names += [f"ramp{index}" for index in range(table_points())]
    found = measure.read_figures(blocks_log, names)
    reads = slots()
    residues = {}

    # sampler, checked on the staircase burst of the transient, which ends at its last level
    values = sampler_parameters(sampler_logs, departure_log)
    held = np.array([found[f"held{k}"] for k in range(CELLS)])
    swing = LEVELS[-1] - np.array(LEVELS)
    modelled = held_model(values, LEVELS) + np.array(values["sampler_feedthrough"]) * swing
    residues["staircase"] = held - modelled

    # droop and bus
    before = [found[f"before{k}"] for k in range(CELLS)]
    late = [k for k in range(CELLS) if reads[k][0] - READ_START > 1e-6]
    values.update(droop_fit([held[k] for k in late], [before[k] for k in late],
                            [reads[k][0] + SELECT_ON - 1e-9 - (READ_START - 10e-9) for k in late]))
    fitted, residues["bus"] = bus_fit(before, [found[f"bus{k}"] for k in range(CELLS)], vrst)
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


def run_blocks(conditions, iref, vrst, name="blocks", jobs=BLOCK_JOBS):
    """The block runs at the corner, each in its own folder, up to `jobs` at a time; returns the parameters.

    The sampler and noise runs depend on neither IREF nor the reset level, so the benches of one sign-off that run
    them at the same corner share them (spice.run, shared).
    """
    tops = {f"{name}_transient": (blocks_top(conditions.vdd, conditions.vddl, iref, vrst), False)}
    tops.update({f"{name}_{run}": (text, True) for run, text in sampler_tops(conditions).items()})
    tops[f"{name}_departure"] = (departure_top(conditions.vdd, conditions.vddl), True)
    tops[f"{name}_comparator"] = (comparator_top(conditions.vdd, conditions.vddl, iref, vrst), False)
    tops[f"{name}_noise"] = (noise_top(conditions.vdd), True)

    def simulate(item):
        title, (text, shared) = item
        deck = conditions.deck(title, text, noise=title.endswith("_noise"))
        return spice.run(conditions.folder, title, deck, shared=conditions.shared if shared else None)

    with ThreadPoolExecutor(jobs) as pool:
        logs = dict(zip(tops, pool.map(simulate, tops.items())))
    sampler_logs = {run: logs[f"{name}_{run}"] for run in ("rising", "falling", "static_low", "static_high")}
    values, residues = extract(logs[f"{name}_transient"], logs[f"{name}_comparator"], logs[f"{name}_noise"], sampler_logs,
                               logs[f"{name}_departure"], iref, vrst)
    values = {"vddh": conditions.vdd, "vddl": conditions.vddl, **values}
    report(values, residues, iref)
    return values


def report(values, residues, iref):
    def listed(name, scale, form):
        return ", ".join(f"{value * scale:{form}}" for value in values[name])

    print(f"blocks: sampler offsets {listed('sampler_offset', 1e3, '.3f')} mV", flush=True)
    print(f"blocks: sampler gains {listed('sampler_gain', 1, '.5f')}", flush=True)
    print(f"blocks: aperture delays {listed('sampler_aperture', 1e12, '.1f')} ps", flush=True)
    print(f"blocks: feedthrough of later rail moves {listed('sampler_feedthrough', 1e2, '.3f')} %", flush=True)
    print(f"blocks: sampler departure largest {max(map(abs, values['sampler_departure'])) * 1e3:.3f} mV over "
          f"{len(values['sampler_departure'])} levels of cell {DEPARTURE_CELL}", flush=True)
    print(f"blocks: sampler against the staircase burst {', '.join(f'{value * 1e3:.3f}' for value in residues['staircase'])} mV",
          flush=True)
    print(f"blocks: bus gain {values['bus_gain']:.5f}, offset {values['bus_offset'] * 1e3:.3f} mV, "
          f"residue {residues['bus'] * 1e3:.3f} mV, drift {values['bus_drift'] * 1e-3:.4f} mV/us", flush=True)
    print(f"blocks: ramp {values['ramp_slope_per_amp'] * iref * 1e-6:.5f} V/us, largest departure "
          f"{max(map(abs, values['ramp_departure'])) * 1e3:.3f} mV over {len(values['ramp_departure'])} points", flush=True)
    print(f"blocks: comparator delay {listed('comparator_delay', 1e9, '.2f')} ns, "
          f"offset {listed('comparator_offset', 1e3, '.3f')} mV", flush=True)
    print(f"blocks: kT/C noise {values['sampler_noise'] * 1e6:.1f} uV rms", flush=True)


def figures(values):
    """The sampler's figures as a bench prints them."""
    return {"aperture_mean_ps": np.mean(values["sampler_aperture"]) * 1e12,
            "sampler_offset_spread_mv": np.ptp(values["sampler_offset"]) * 1e3,
            "sampler_departure_mv": max(map(abs, values["sampler_departure"])) * 1e3}


def iref_trim(conditions):
    """IREF that makes one count 3.125 mV at the rail, trimmed at 27 C as the capture bench trims it."""
    return capture.trim_iref(conditions)


def main():
    """The parameter file at the corner, as the linearity bench takes it: IREF trimmed at 27 C, nominal reset level."""
    conditions = spice.Conditions()
    iref = iref_trim(conditions)
    values = run_blocks(conditions, iref, decks.VRST)
    parameters = conditions.folder / "model.params"
    write_parameters(parameters, values, [
        "made by `make model-params`, which runs signoff sim benches/model.toml model_params",
        f"corner {conditions.corner}, block runs at {conditions.temp:g} C, VDDH {conditions.vdd:g} V, VDDL {conditions.vddl:g} V",
        f"IREF {iref:.6g} A trimmed at 27 C, reset level {decks.VRST} V",
    ])
    print(f"wrote {parameters}")
    print(f"iref_trim_ua = {iref * 1e6:.4f}")
    for name, value in figures(values).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    spice.guarded(main, "model_params")
