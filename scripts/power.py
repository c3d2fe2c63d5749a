"""Power while converting"""

from pathlib import Path

from . import capture, decks, flow, liberty, measure, spice


def analog_power(conditions, iref, vrst):
    """Average power of each supply and bench pin over one conversion, logic in d_cosim."""
    window = (decks.READOUT_START + 20e-9, decks.READOUT_START + 20e-9 + capture.CELL_TIME)
    frame = f"from={window[0]:.6g} to={window[1]:.6g}"
    extra = [f".meas tran vddh_uw avg par('-1e6*v(vddh_source)*i(vvddh)') {frame}",
             f".meas tran vddl_uw avg par('-1e6*v(vddl_source)*i(vvddl)') {frame}",
             f".meas tran iref_uw avg par('-1e6*v(iref_supply)*i(viref_supply)') {frame}",
             f".meas tran vrst_uw avg par('-1e6*v(vrst_source)*i(vvrst)') {frame}"]
    cosim = spice.link_cosim(conditions.folder, "conversion")
    top = decks.capture_top(conditions.vdd, conditions.vddl, iref, 1 << capture.CHECKED, cosim, measure.staircase(),
                            window[1] + 50e-9, extra, vrst=vrst)
    log = spice.run(conditions.folder, "conversion", conditions.deck("conversion power", top), minutes=60)
    return measure.read_figures(log, ["vddh_uw", "vddl_uw", "iref_uw", "vrst_uw"])


def logic_power(conditions):
    """The routed control over one conversion, from OpenSTA with the extracted loads, in uW.

    The toggles come from a gate-level run of the routed netlist through the whole conversion and the loads from the
    flow's SPEF, so the clock tree and the wires are counted. The Liberty is the kit's at the corner's VDDL, whose
    temperature need not be the corner's.
    """
    names = {1.08: flow.CORNERS["slow"], 1.2: flow.TYPICAL, 1.32: flow.CORNERS["fast"]}
    name = names.get(round(conditions.vddl, 2))
    if name is None:
        raise spice.SimulationError(f"no stdcell Liberty at VDDL {conditions.vddl} V")
    try:
        return 1e6 * flow.activity_power(flow.built(), Path(conditions.folder) / "logic", name)
    except (flow.FlowError, liberty.LibertyError) as error:
        raise spice.SimulationError(f"logic power: {error}") from None


def main():
    conditions = spice.Conditions()
    iref, vrst = capture.trim(conditions)
    parts = analog_power(conditions, iref, vrst)
    logic = logic_power(conditions)
    print(f"vddh_uw = {parts['vddh_uw']:.3f}")
    print(f"vddl_analog_uw = {parts['vddl_uw']:.3f}")
    print(f"logic_estimate_uw = {logic:.3f}")
    print(f"bench_pins_uw = {parts['iref_uw'] + parts['vrst_uw']:.3f}")
    print(f"converting_uw = {parts['vddh_uw'] + parts['vddl_uw'] + logic:.3f}")


if __name__ == "__main__":
    spice.guarded(main, "power")
