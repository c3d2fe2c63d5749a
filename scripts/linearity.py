"""Linearity of the model at the corner"""

from . import decks, measure, model_params, model_sim, spice, transfer

# Sixteen inputs a code place each edge within a thirty-second of an LSB, well below the INL of the blocks.
STEP = measure.LSB / 16


def main():
    conditions = spice.Conditions()

    # trim IREF at 27 C, then run the blocks at the corner
    # The reset level is left at its nominal value: centring the window shifts every code edge alike, which the
    # endpoint correction removes, and the sweep runs past both flags wherever the window lies.
    iref = model_params.iref_trim(conditions)
    values = model_params.run_blocks(conditions, iref, decks.VRST)
    parameters = conditions.folder / "model.params"
    model_params.write_parameters(parameters, values, [f"corner {conditions.corner}, IREF {iref:.6g} A, reset level {decks.VRST} V"])

    # sweep the model past both flags
    conversions = model_sim.sweep(conditions.folder / "model", parameters, iref, decks.VRST, STEP)
    inputs = [volts for volts, _, _, _ in conversions]
    codes = [code for _, _, code, _ in conversions]
    edges = transfer.transitions(inputs, codes)
    inl, dnl, lsb = transfer.linearity(edges)
    transfer.write_curve(conditions.folder / "transfer.csv", conversions)
    transfer.write_codes(conditions.folder / "inl.csv", edges, inl, dnl)
    worst = max(range(len(inl)), key=lambda edge: abs(inl[edge]))
    print(f"swept {len(conversions)} inputs in steps of {STEP * 1e3:.5f} mV; largest INL at the edge below code {worst}")

    # figures
    print(f"iref_trim_ua = {iref * 1e6:.4f}")
    print(f"sweep_inputs = {len(conversions)}")
    print(f"first_transition_v = {edges[0]:.5f}")
    print(f"last_transition_v = {edges[-1]:.5f}")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"codes_found = {transfer.codes_found(codes)}")
    print(f"inl_lsb = {transfer.largest(inl):.4f}")
    print(f"dnl_lsb = {transfer.largest(dnl):.4f}")


if __name__ == "__main__":
    spice.guarded(main, "linearity")
