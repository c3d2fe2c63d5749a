"""Model against transistors on the capture"""

from concurrent.futures import ThreadPoolExecutor

from . import capture, model_params, model_sim, spice, transfer

CELLS = (capture.HIGH, capture.CHECKED, capture.LOW)


def main():
    conditions = spice.Conditions()

    # trim, then capture in transistors beside the block runs
    iref, vrst = capture.trim(conditions)
    with ThreadPoolExecutor(2) as pool:
        captured = pool.submit(capture.capture, conditions, iref, list(CELLS), "agreement", vrst=vrst)
        blocks = pool.submit(model_params.run_blocks, conditions, iref, vrst)
        codes, _, levels = captured.result()
        values = blocks.result()
    parameters = conditions.folder / "model.params"
    model_params.write_parameters(parameters, values, [f"corner {conditions.corner}, IREF {iref:.6g} A, reset level {vrst:.6g} V"])

    # the same staircase through the model
    modelled = model_sim.staircase(conditions.folder / "model", parameters, iref, vrst, levels, CELLS)
    print("cell  input_v  transistor  model")
    for cell in sorted(CELLS):
        print(f"{cell:4d}  {levels[cell]:7.4f}  {show(codes[cell]):>10s}  {show(modelled[cell]):>5s}")

    # figures
    print(f"iref_trim_ua = {iref * 1e6:.4f}")
    print(f"vrst_trim_v = {vrst:.5f}")
    for cell in sorted(CELLS):
        print(f"code_cell{cell}_transistor = {codes[cell]['code']}")
        print(f"code_cell{cell}_model = {modelled[cell]['code']}")
    print(f"code_diff_lsb = {transfer.code_difference(codes, modelled)}")


def show(entry):
    return f"{entry['code']}{' over' if entry['over'] else ' under' if entry['under'] else ''}"


if __name__ == "__main__":
    spice.guarded(main, "agreement")
