"""Whole-circuit capture and readout"""

import argparse
from pathlib import Path

from . import decks, measure, spice

IREF = 5e-6
CHECKED, LOW, HIGH = 3, 7, 0
TIMING = decks.sequence(decks.CONTROL.read_text())


def trim(conditions, vdd=None):
    """Find IREF and the reset level at 27 C, as production test would.

    IREF makes one count 3.125 mV at the rail. The reset level then centres the code window on 0.9 V, from the codes
    of two known inputs on the correction cells. Both runs depend only on the corner's devices and the supplies, so
    the benches of one sign-off that trim at the same corner and supplies share them (spice.run, shared).
    """
    vdd = conditions.vdd if vdd is None else vdd
    top, levels = decks.trim_top(vdd, conditions.vddl, IREF)
    log = spice.run(conditions.folder, "trim", conditions.deck("trim", top, temp=27, vdd=vdd), shared=conditions.shared)
    iref, gain, slope = decks.trim_result(log, IREF, levels)
    print(f"trim: bus gain {gain:.4f}, ramp {slope * 1e-6:.4f} V/us at {IREF * 1e6:.2f} uA, trimmed IREF {iref * 1e6:.3f} uA", flush=True)

    # centre the window with the reset level
    codes, _, levels = capture(conditions, iref, [HIGH, LOW], "trim_centre", vdd=vdd, temp=27)
    line = measure.correction_line(codes, levels, LOW, HIGH)
    low, high = measure.window_ends(line)
    vrst = measure.centred_reset(decks.VRST, low, high)
    print(f"trim: window {low:.4f} to {high:.4f} V at {decks.VRST} V reset, trimmed reset level {vrst:.4f} V", flush=True)
    return iref, vrst, gain


def capture(conditions, iref, cells, name="capture", vdd=None, levels=None, vrst=decks.VRST, temp=None, probe=True,
            crossings=False):
    """One power-up, burst and readout; returns the codes by cell, the held volts and the rail levels.

    An identical run of another bench of the same sign-off gives its log (spice.run, shared): the capture bench, the
    agreement bench and the supply bench at 27 C and 3.3 V capture the same staircase after the same trims, so every
    capture carries the crossing probe (decks.crossing_probe) unless told not to. With crossings, each cell's entry
    also holds `counts`, its comparator crossing after the ramp release in clock counts.
    """
    if crossings and not probe:
        raise measure.MeasureError("the crossings need the probe")
    vdd = conditions.vdd if vdd is None else vdd
    mask = sum(1 << cell for cell in cells)
    levels = measure.staircase() if levels is None else levels
    cosim = spice.link_cosim(conditions.folder, name)
    end_time = decks.READOUT_START + 100e-9 + decks.readout_time(levels, cells, TIMING)
    top = decks.capture_top(vdd, conditions.vddl, iref, mask, cosim, levels, end_time, vrst=vrst, probe=probe)
    log = spice.run(conditions.folder, name, conditions.deck(name, top, temp=temp, vdd=vdd), minutes=60, shared=conditions.shared)
    codes = measure.read_codes(log)
    if missing := [cell for cell in cells if cell not in codes]:
        raise measure.MeasureError(f"no code for cells {missing}")
    held = measure.read_figures(log, [f"held{k}" for k in range(8)])
    if crossings:
        counts = measure.crossing_counts(log, cells, decks.BRIDGE_DELAY + decks.PROBE_DELAY, codes)
        for cell in cells:
            codes[cell]["counts"] = counts[cell]
    return codes, [held[f"held{k}"] for k in range(8)], levels


def table(codes, held, levels, line):
    rows = ["cell  input_v  held_v   code  flags  corrected_v  error_lsb"]
    for cell in sorted(codes):
        entry = codes[cell]
        flags = "over" if entry["over"] else "under" if entry["under"] else "-"
        volts = measure.corrected(entry["code"], line)
        rows.append(f"{cell:4d}  {levels[cell]:7.4f}  {held[cell]:7.4f}  {entry['code']:5d}  {flags:5s}  {volts:11.4f}  "
                    f"{(volts - levels[cell]) / measure.LSB:9.2f}")
    return "\n".join(rows)


def plot(codes, levels, line, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cells = sorted(codes)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.step(range(8), levels, where="mid", color="0.6", label="rail staircase")
    axes.plot(cells, [measure.corrected(codes[cell]["code"], line) for cell in cells], "o", label="corrected code")
    axes.set_xlabel("cell")
    axes.set_ylabel("volts")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", default="0,3,7")
    parser.add_argument("--bench", default="capture")
    args = parser.parse_args()
    cells = sorted({int(cell) for cell in args.cells.split(",")})
    conditions = spice.Conditions()

    iref, vrst, gain = trim(conditions)
    codes, held, levels = capture(conditions, iref, cells, args.bench, vrst=vrst)
    error, volts_per_code = measure.capture_error(codes, levels, CHECKED, LOW, HIGH)
    line = measure.correction_line(codes, levels, LOW, HIGH)
    report = table(codes, held, levels, line)
    print(report)
    (conditions.folder / "codes.txt").write_text(report + "\n")
    plot(codes, levels, line, conditions.folder / "capture.png")

    # figures
    print(f"iref_trim_ua = {iref * 1e6:.4f}")
    print(f"vrst_trim_v = {vrst:.5f}")
    print(f"bus_gain = {gain:.5f}")
    print(f"lsb_at_rail_mv = {volts_per_code * 1e3:.5f}")
    for cell in cells:
        print(f"code_cell{cell} = {codes[cell]['code']}")
    if args.bench == "readout":
        errors = [measure.capture_error(codes, levels, cell, LOW, HIGH)[0] for cell in range(1, 7)]
        print(f"error_lsb = {abs(measure.worst(errors)):.4f}")
        print(f"error_signed_lsb = {measure.worst(errors):.4f}")
    else:
        print(f"error_lsb = {abs(error):.4f}")
        print(f"error_signed_lsb = {error:.4f}")
        print(f"held_error_cell3_mv = {(held[CHECKED] - levels[CHECKED]) * 1e3:.4f}")


if __name__ == "__main__":
    spice.guarded(main, "capture")
