"""Code shift over the analog supply"""

from concurrent.futures import ThreadPoolExecutor

from . import capture, measure, spice

NOMINAL = 3.3
EDGES = (3.0, 3.6)


def main():
    conditions = spice.Conditions()
    cells = [capture.HIGH, capture.CHECKED, capture.LOW]

    # capture at each supply in its own folder, in parallel
    iref, vrst = capture.trim(conditions, vdd=NOMINAL)
    supplies = (NOMINAL, *EDGES)

    # convert only the checked cell at the supply edges, since the correction comes from the nominal run
    def run_at(vdd):
        converted = cells if vdd == NOMINAL else [capture.CHECKED]
        return capture.capture(conditions, iref, converted, "supply_" + f"{vdd:.1f}".replace(".", "v"), vdd=vdd, vrst=vrst)

    with ThreadPoolExecutor(len(supplies)) as pool:
        runs = list(pool.map(run_at, supplies))

    # correct at the nominal supply
    codes, held, levels, _ = runs[0]
    line = measure.correction_line(codes, levels, capture.LOW, capture.HIGH)
    reference = measure.corrected(codes[capture.CHECKED]["code"], line)
    print(f"at {NOMINAL} V: cell {capture.CHECKED} code {codes[capture.CHECKED]['code']}, held {held[capture.CHECKED]:.5f} V")

    # convert the same input at each supply edge
    shifts = []
    for vdd, (other, other_held, _, _) in zip(EDGES, runs[1:]):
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
    spice.guarded(main, "supply")
