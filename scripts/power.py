"""Power while converting"""

from . import capture, decks, measure, spice

LOGIC_CYCLES = 40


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
    """The synthesised control in transistors over the first cycles of a conversion."""
    netlist = spice.ROOT / "build" / "logic" / "housnap_control.spice"
    if not netlist.exists():
        raise spice.SimulationError(f"{netlist} is missing: run make build")
    vddl = conditions.vddl
    outputs = ("sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 bus_rst ramp_rst code_0 code_1 code_2 code_3 code_4 code_5 "
               "code_6 code_7 code_cell_0 code_cell_1 code_cell_2 code_valid busy over under bank_code_0 bank_code_1 "
               "bank_code_2 bank_code_3 bank_code_4 bank_code_5 bank_code_6 bank_code_7 bank_over bank_under bank_valid").split()
    begin = 60e-9
    end = begin + LOGIC_CYCLES * 10e-9
    lines = [f"* housnap control power at {conditions.corner}", conditions.header_at(),
             f'.include "{spice.STDCELLS}"', f'.include "{netlist}"',
             f"vvdd vdd 0 {decks.pwl([(0, 0), (5e-9, 0), (25e-9, vddl)])}",
             f"vclk clk_source 0 pulse(0 {vddl} 30n {decks.EDGE} {decks.EDGE} {5e-9 - decks.EDGE} 10n)", "rclk clk_source clk 50",
             "* Load the clock net with its wire; on the bare 50 ohm source ngspice stalled at a clock edge.",
             "xclk_wire clk 0 cparasitic c=20f",
             f"vrst_n rst_n 0 {decks.pwl(decks.pulse_points(vddl, [30e-9]))}",
             f"vstart start 0 {decks.pwl(decks.pulse_points(vddl, [43e-9, 53e-9]))}",
             f"vcomp comp 0 {decks.pwl(decks.pulse_points(vddl, [begin + 300e-9]))}"]
    lines += [f"vmask{k} cell_mask_{k} 0 {vddl if k == capture.CHECKED else 0}" for k in range(8)]
    lines += [f"vbank_cell{k} bank_cell_{k} 0 0" for k in range(3)]
    lines += [f"xload_{name} {name} 0 cparasitic c=5f" for name in outputs]
    # the bank's cell select sits between the flags and the bank outputs in the port order
    ports = outputs[:outputs.index("under") + 1] + [f"bank_cell_{k}" for k in range(3)] + outputs[outputs.index("under") + 1:]
    lines += ["xcontrol clk rst_n start " + " ".join(f"cell_mask_{k}" for k in range(8)) + " comp " + " ".join(ports)
              + " vdd 0 housnap_control",
              f".meas tran logic_uw avg par('-1e6*v(vdd)*i(vvdd)') from={begin:.6g} to={end:.6g}",
              f".tran 1n {end + 10e-9:.6g} 0 1n", ".end", ""]
    log = spice.run(conditions.folder, "logic", "\n".join(lines))
    return measure.read_figures(log, ["logic_uw"])["logic_uw"]


def main():
    conditions = spice.Conditions()
    iref, vrst, _ = capture.trim(conditions)
    parts = analog_power(conditions, iref, vrst)
    logic = logic_power(conditions)
    print(f"vddh_uw = {parts['vddh_uw']:.3f}")
    print(f"vddl_analog_uw = {parts['vddl_uw']:.3f}")
    print(f"logic_estimate_uw = {logic:.3f}")
    print(f"bench_pins_uw = {parts['iref_uw'] + parts['vrst_uw']:.3f}")
    print(f"converting_uw = {parts['vddh_uw'] + parts['vddl_uw'] + logic:.3f}")


if __name__ == "__main__":
    spice.guarded(main, "power")
