"""Code shift over the analog supply"""

import sys

from . import capture, measure, spice

NOMINAL = 3.3
EDGES = (3.0, 3.6)


def main():
    conditions = spice.Conditions()
    cells = [capture.HIGH, capture.CHECKED, capture.LOW]

    # correct at the nominal supply
    iref, _ = capture.trim(conditions, vdd=NOMINAL)
    codes, held, levels = capture.capture(conditions, iref, cells, "supply_3v3", vdd=NOMINAL)
    line = measure.two_point(codes[capture.LOW]["code"], levels[capture.LOW], codes[capture.HIGH]["code"], levels[capture.HIGH])
    reference = measure.corrected(codes[capture.CHECKED]["code"], line)
    print(f"at {NOMINAL} V: cell {capture.CHECKED} code {codes[capture.CHECKED]['code']}, held {held[capture.CHECKED]:.5f} V")

    # convert the same input at each supply edge
    shifts = []
    for vdd in EDGES:
        name = f"supply_{vdd:.1f}".replace(".", "v")
        other, other_held, _ = capture.capture(conditions, iref, cells, name, vdd=vdd)
        entry = other[capture.CHECKED]
        if entry["over"] or entry["under"]:
            raise measure.MeasureError(f"cell {capture.CHECKED} is outside the code window at {vdd} V")
        shift = (measure.corrected(entry["code"], line) - reference) / measure.LSB
        held_shift = (other_held[capture.CHECKED] - held[capture.CHECKED]) * 1e3
        label = f"{vdd:.1f}".replace(".", "v")
        print(f"shift_{label}_lsb = {shift:.4f}")
        print(f"held_shift_{label}_mv = {held_shift:.4f}")
        shifts.append(shift)
    print(f"shift_lsb = {abs(measure.worst(shifts)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"supply failed: {error}", file=sys.stderr)
        sys.exit(1)
