"""Whole-circuit capture and readout"""

import argparse
from pathlib import Path

from . import decks, measure, spice

IREF = 5e-6
CHECKED, LOW, HIGH = 3, 7, 0
TIMING = decks.sequence(decks.CONTROL.read_text())
# Keep the IREF trim's levels inside the untrimmed window, whose codes span least at ss with cap wcs (about 0.59 to
# 1.30 V at 5 uA).
TRIM_LEVELS = (1.28, 0.62)
# Run the untrimmed capture long enough for a crossing up to 100 codes late, since its window is not yet in place.
UNTRIMMED_MARGIN = 100


def trim_iref(conditions, vdd=None):
    """IREF that makes one code 3.125 mV at the rail at 27 C, from the codes of two known levels on the correction cells.

    The first capture runs at the untrimmed IREF, so its levels lie inside the window at every corner.
    """
    levels = measure.staircase(*TRIM_LEVELS)
    codes, _, _, _ = capture(conditions, IREF, [HIGH, LOW], "trim", vdd=vdd, levels=levels, temp=27, margin=UNTRIMMED_MARGIN)
    iref = measure.iref_from_codes(IREF, codes, levels, LOW, HIGH)
    print(f"trim: codes {codes[HIGH]['code']} and {codes[LOW]['code']} at {levels[HIGH]} and {levels[LOW]} V with "
          f"{IREF * 1e6:.2f} uA, trimmed IREF {iref * 1e6:.4f} uA", flush=True)
    return iref


def trim(conditions, vdd=None):
    """IREF and the reset level at 27 C, both from codes of the correction cells, as production test would find them.

    The reset level centres the code window on 0.9 V at the trimmed IREF. Both captures depend only on the corner's
    devices and the supplies, so the benches of one sign-off that trim at the same corner and supplies share them
    (spice.run, shared).
    """
    iref = trim_iref(conditions, vdd)

    # centre the window with the reset level
    codes, _, levels, _ = capture(conditions, iref, [HIGH, LOW], "trim_centre", vdd=vdd, temp=27)
    vrst, (low, high) = measure.reset_from_codes(decks.VRST, codes, levels, LOW, HIGH)
    print(f"trim: codes {codes[HIGH]['code']} and {codes[LOW]['code']} at {levels[HIGH]} and {levels[LOW]} V, window "
          f"{low:.4f} to {high:.4f} V at {decks.VRST} V reset, trimmed reset level {vrst:.4f} V", flush=True)
    return iref, vrst


def capture(conditions, iref, cells, name="capture", vdd=None, levels=None, vrst=decks.VRST, temp=None, probe=True,
            crossings=False, margin=decks.CROSSING_MARGIN):
    """One power-up, burst and readout; returns the codes by cell, the held volts, the rail levels and the readout time.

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
    end_time = decks.READOUT_START + 100e-9 + decks.readout_time(levels, cells, TIMING, margin)
    top = decks.capture_top(vdd, conditions.vddl, iref, mask, cosim, levels, end_time, decks.readout_measures(conditions.vddl),
                            vrst=vrst, probe=probe)
    log = spice.run(conditions.folder, name, conditions.deck(name, top, temp=temp, vdd=vdd), minutes=60, shared=conditions.shared)
    codes = measure.read_codes(log)
    if missing := [cell for cell in cells if cell not in codes]:
        raise measure.MeasureError(f"no code for cells {missing}")
    held = measure.read_figures(log, [f"held{k}" for k in range(8)])
    if crossings:
        counts = measure.crossing_counts(log, cells, decks.BRIDGE_DELAY + decks.PROBE_DELAY, codes)
        for cell in cells:
            codes[cell]["counts"] = counts[cell]
    return codes, [held[f"held{k}"] for k in range(8)], levels, measure.readout_time(log)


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

    iref, vrst = trim(conditions)
    codes, held, levels, readout = capture(conditions, iref, cells, args.bench, vrst=vrst)
    error, volts_per_code = measure.capture_error(codes, levels, CHECKED, LOW, HIGH)
    line = measure.correction_line(codes, levels, LOW, HIGH)
    report = table(codes, held, levels, line)
    print(report)
    (conditions.folder / "codes.txt").write_text(report + "\n")
    plot(codes, levels, line, conditions.folder / "capture.png")

    # figures
    print(f"iref_trim_ua = {iref * 1e6:.4f}")
    print(f"vrst_trim_v = {vrst:.5f}")
    print(f"lsb_at_rail_mv = {volts_per_code * 1e3:.5f}")
    for cell in cells:
        print(f"code_cell{cell} = {codes[cell]['code']}")
    print(f"readout_us = {readout * 1e6:.3f}")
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
