"""Model against transistors on the capture"""

from concurrent.futures import ThreadPoolExecutor

from . import capture, measure, model_params, model_sim, spice, transfer

CELLS = (capture.HIGH, capture.CHECKED, capture.LOW)


def fractional_code(counts, lead_counts):
    """The code that a crossing `counts` clock counts after the ramp release stands for, before truncation.

    The synchroniser's first flop takes the comparator at the first clock edge after the crossing and the counter
    latches one count more, so the whole code of a crossing that does not fall on an edge is this one rounded down.
    """
    return 255 + lead_counts - 1 - counts


def corrected_errors(fractions, levels, low, high):
    """Each cell's error in LSB after two-point correction through the cells low and high, on fractional codes."""
    line = measure.two_point(fractions[low], levels[low], fractions[high], levels[high])
    return {cell: (measure.corrected(fraction, line) - levels[cell]) / measure.LSB for cell, fraction in fractions.items()}


def difference(transistor, model):
    """Largest difference in clock counts, which are codes, between the crossings of the same cells."""
    if not transistor or sorted(transistor) != sorted(model):
        raise measure.MeasureError(f"the crossings are of different cells: {sorted(transistor)} and {sorted(model)}")
    if missing := [cell for cell in model if model[cell] is None or transistor[cell] is None]:
        raise measure.MeasureError(f"no crossing for cells {missing}")
    return max(abs(transistor[cell] - model[cell]) for cell in transistor)


def main():
    conditions = spice.Conditions()

    # trim, then capture in transistors beside the block runs, which leave one core to the capture
    iref, vrst = capture.trim(conditions)
    with ThreadPoolExecutor(2) as pool:
        captured = pool.submit(capture.capture, conditions, iref, list(CELLS), "agreement", vrst=vrst, crossings=True)
        blocks = pool.submit(model_params.run_blocks, conditions, iref, vrst, jobs=model_params.BLOCK_JOBS - 1)
        codes, _, levels, _ = captured.result()
        values = blocks.result()
    parameters = conditions.folder / "model.params"
    model_params.write_parameters(parameters, values, [f"corner {conditions.corner}, IREF {iref:.6g} A, reset level {vrst:.6g} V"])

    # the same staircase through the model
    modelled = model_sim.staircase(conditions.folder / "model", parameters, iref, vrst, levels, CELLS)
    _, lead_counts = capture.TIMING
    crossings = {"transistor": {cell: codes[cell]["counts"] for cell in CELLS},
                 "model": {cell: modelled[cell]["counts"] for cell in CELLS}}
    diff = difference(crossings["transistor"], crossings["model"])
    fractions = {side: {cell: fractional_code(counts, lead_counts) for cell, counts in found.items()}
                 for side, found in crossings.items()}
    errors = {side: corrected_errors(found, levels, capture.LOW, capture.HIGH) for side, found in fractions.items()}

    print("cell  input_v  code transistor  model  fractional transistor  model  corrected error transistor  model (LSB)")
    for cell in sorted(CELLS):
        print(f"{cell:4d}  {levels[cell]:7.4f}  {show(codes[cell]):>15s}  {show(modelled[cell]):>5s}  "
              f"{fractions['transistor'][cell]:21.3f}  {fractions['model'][cell]:5.3f}  "
              f"{errors['transistor'][cell]:26.3f}  {errors['model'][cell]:5.3f}")

    # figures
    print(f"iref_trim_ua = {iref * 1e6:.4f}")
    print(f"vrst_trim_v = {vrst:.5f}")
    for cell in sorted(CELLS):
        print(f"code_cell{cell}_transistor = {codes[cell]['code']}")
        print(f"code_cell{cell}_model = {modelled[cell]['code']}")
        print(f"fraction_cell{cell}_transistor = {fractions['transistor'][cell]:.4f}")
        print(f"fraction_cell{cell}_model = {fractions['model'][cell]:.4f}")
    print(f"error_cell{capture.CHECKED}_transistor_lsb = {errors['transistor'][capture.CHECKED]:.4f}")
    print(f"error_cell{capture.CHECKED}_model_lsb = {errors['model'][capture.CHECKED]:.4f}")
    print(f"whole_code_diff_lsb = {transfer.code_difference(codes, modelled)}")
    print(f"code_diff_lsb = {diff:.4f}")


def show(entry):
    return f"{entry['code']}{' over' if entry['over'] else ' under' if entry['under'] else ''}"


if __name__ == "__main__":
    spice.guarded(main, "agreement")
