"""Power while converting"""

from pathlib import Path

from . import capture, decks, flow, liberty, measure, spice


# Supplies and bench pins by figure name, each with its source and the source's series voltage source
SUPPLIES = {"vddh": ("vddh_source", "vvddh"), "vddl": ("vddl_source", "vvddl"), "iref": ("iref_supply", "viref_supply"),
            "vrst": ("vrst_source", "vvrst")}
# Energy probes hold one volt per nanojoule, and a resistor gives each its operating point
# The resistor's time constant, 1000 s, loses a part in a billion over a conversion.
PROBE_FARAD = 1e-9
PROBE_LEAK = 1e12
FIGURES = [f"{name}_{edge}" for name in SUPPLIES for edge in ("rise", "fall")]


def energy_probes(vddl):
    """Lines that integrate each supply's power on a probe node and read it as busy rises and falls."""
    half = f"{vddl / 2:.6g}"
    lines = decks.readout_measures(vddl)
    for name, (node, source) in SUPPLIES.items():
        lines += [f"b{name}_energy 0 {name}_energy i=-v({node})*i({source})", f"c{name}_energy {name}_energy 0 {PROBE_FARAD:g}",
                  f"r{name}_energy {name}_energy 0 {PROBE_LEAK:g}",
                  f".meas tran {name}_rise find v({name}_energy) when v(busy_probe)={half} rise=1",
                  f".meas tran {name}_fall find v({name}_energy) when v(busy_probe)={half} fall=1"]
    return lines


def average_power(figures, busy):
    """Average power of each supply in uW over a busy time in seconds, from the probes' figures."""
    if missing := [name for name in FIGURES if name not in figures]:
        raise measure.MeasureError(f"no figure {', '.join(missing)}")
    if busy <= 0:
        raise measure.MeasureError("busy falls before it rises")
    energy = {name: (figures[f"{name}_fall"] - figures[f"{name}_rise"]) * PROBE_FARAD for name in SUPPLIES}
    return {f"{name}_uw": 1e6 * joules / busy for name, joules in energy.items()}


def analog_power(conditions, iref, vrst):
    """Average power of each supply and bench pin over one conversion of the checked cell, logic in d_cosim.

    The conversion runs from busy rising to busy falling, and its length follows the cell's code.
    """
    levels = measure.staircase()
    end_time = decks.READOUT_START + 100e-9 + decks.conversion_time(levels[capture.CHECKED], capture.TIMING)
    cosim = spice.link_cosim(conditions.folder, "conversion")
    top = decks.capture_top(conditions.vdd, conditions.vddl, iref, 1 << capture.CHECKED, cosim, levels, end_time,
                            energy_probes(conditions.vddl), vrst=vrst)
    log = spice.run(conditions.folder, "conversion", conditions.deck("conversion power", top), minutes=60)
    busy = measure.readout_time(log)
    return average_power(measure.read_figures(log, FIGURES), busy), busy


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
    parts, busy = analog_power(conditions, iref, vrst)
    logic = logic_power(conditions)
    print(f"conversion_us = {busy * 1e6:.4f}")
    print(f"vddh_uw = {parts['vddh_uw']:.3f}")
    print(f"vddl_analog_uw = {parts['vddl_uw']:.3f}")
    print(f"logic_estimate_uw = {logic:.3f}")
    print(f"bench_pins_uw = {parts['iref_uw'] + parts['vrst_uw']:.3f}")
    print(f"converting_uw = {parts['vddh_uw'] + parts['vddl_uw'] + logic:.3f}")


if __name__ == "__main__":
    spice.guarded(main, "power")
