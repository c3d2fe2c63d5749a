"""Bench tops for the whole circuit"""

import math
import re
from pathlib import Path

from . import measure

EDGE = 100e-12
SUPPLY_RAMP = (20e-9, 120e-9)
VRST = 1.32
RAIL_IMPEDANCE = 20
PHASE_WIDTH = 5.5e-9
SPACING = 2e-9
# Step the rail 1.4 ns after a nominal phase edge, about midway between two sampling instants, which lag the
# phase pin by 0.4 to 0.6 ns. A step 1.1 ns after the edge still reached the cell that had just sampled at ss.
STEP_LEAD = 0.6e-9
CONTROLS = [f"sel{k}" for k in range(8)] + ["bus_rst", "ramp_rst"]
READOUT_START = 700e-9
CONTROL = Path(__file__).resolve().parent.parent / "logic" / "housnap_control.sv"
# Rail levels at the ends of the nominal code window
WINDOW = (0.5, 1.3)
CROSSING_MARGIN = 24
# The digital comparator lags the analog output by the input bridge, and the crossing probe by its gate as well.
BRIDGE_DELAY = 10e-12
PROBE_DELAY = 10e-12


def sequence(source):
    """The sequencer's release tick and the lead, read from the logic source."""
    found = {name: re.search(rf"\b{name}\s*=\s*(\d+)\s*[;)]?", source) for name in ("RAMP_TICK", "LEAD")}
    if missing := [name for name, match in found.items() if not match]:
        raise measure.MeasureError(f"the control logic sets no {', '.join(missing)}")
    return int(found["RAMP_TICK"][1]), int(found["LEAD"][1])


def conversion_time(level, timing, margin=CROSSING_MARGIN):
    """Longest time that one cell's conversion takes at a rail level, for the control's (release tick, lead).

    A conversion ends two cycles after its crossing is latched, or after the last count when no crossing comes. The
    crossing count comes from the nominal window, and `margin` counts allow for a window that sits a few codes off
    after the trim.
    """
    release, lead = timing
    code = math.floor((level - WINDOW[0]) / measure.LSB)
    count = min(max(255 + lead - code, 0) + margin, 256 + lead)
    return (release + count + 3) * measure.CLOCK_PERIOD


def readout_time(levels, cells, timing, margin=CROSSING_MARGIN):
    """Longest time of a readout of the given cells, each holding its level."""
    return sum(conversion_time(levels[cell], timing, margin) for cell in cells)


def pwl(points):
    """A PWL source text from (time, value) pairs with real edges between levels."""
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def pulse_points(level, edges, start=0.0):
    """Points of a logic waveform that toggles at each given time, starting at `start`."""
    points, value = [(0.0, start)], start
    for time in edges:
        points += [(time, value), (time + EDGE, level - value)]
        value = level - value
    return points


def supplies(vdd, vddl, iref, vrst=VRST):
    on, full = SUPPLY_RAMP
    return "\n".join([
        "* supplies and bias pins",
        f"vvddh vddh_source 0 {pwl([(0, 0), (on, 0), (full, vdd)])}",
        "rvddh vddh_source vddh 0.5",
        f"vvddl vddl_source 0 {pwl([(0, 0), (on, 0), (full, vddl)])}",
        "rvddl vddl_source vddl 0.5",
        f"viref_supply iref_supply 0 {pwl([(0, 0), (on, 0), (full, vdd)])}",
        f"iiref iref_supply iref {pwl([(0, 0), (on, 0), (full, iref)])}",
        f"vvrst vrst_source 0 {pwl([(0, 0), (on, 0), (full, vrst)])}",
        "rvrst vrst_source vrst 100",
        "",
    ])


def stdcells(name):
    """A kit buffer and inverter that give a 1.2 V signal and its complement to a level shifter."""
    return f"xbuf_{name} {name} {name}_pin vddl 0 sg13g2_buf_1\nxinv_{name} {name}_b {name}_pin vddl 0 sg13g2_inv_1"


def drivers(name, source_text):
    """A 1.2 V signal from the bench through its impedance into the kit cells."""
    return "\n".join([f"v{name} {name}_source 0 {source_text}", f"r{name} {name}_source {name}_pin 50", stdcells(name)])


def burst(first_sample, levels):
    """Rail staircase and track phases: cell k holds at first_sample + 2k ns, each level set 0.9 ns before."""
    samples = [first_sample + SPACING * k for k in range(8)]
    on, full = SUPPLY_RAMP
    rail = [(0, 0), (on, 0), (full, levels[0])]
    for k in range(1, 8):
        rail += [(samples[k] - STEP_LEAD, levels[k - 1]), (samples[k] - STEP_LEAD + EDGE, levels[k])]
    phases = [[sample - PHASE_WIDTH, sample] for sample in samples]
    return samples, rail, phases


def dut():
    phases = " ".join(f"phase{k}" for k in range(8)) + " " + " ".join(f"phase{k}_b" for k in range(8))
    selects = " ".join(f"sel{k}" for k in range(8)) + " " + " ".join(f"sel{k}_b" for k in range(8))
    return (f"xdut rail iref vrst comp_out {phases}\n+ {selects} bus_rst bus_rst_b ramp_rst ramp_rst_b vddh vddl 0 housnap_analog\n"
            "xload_comp comp_out 0 cparasitic c=5f\n")


def capture_top(vdd, vddl, iref, mask, cosim, levels, end_time, extra=(), start_time=READOUT_START, first_sample=500e-9,
                vrst=VRST, probe=False):
    """The capture bench: power-up, one burst, a readout of the masked cells with the logic in the loop.

    With probe, the deck also measures each conversion's ramp release and comparator crossing (crossing_probe).
    """
    _, rail, phases = burst(first_sample, levels)
    lines = [supplies(vdd, vddl, iref, vrst), "* rail through its source impedance",
             f"vrail rail_source 0 {pwl(rail)}", f"rrail rail_source rail {RAIL_IMPEDANCE}", "", "* track phases"]
    lines += [drivers(f"phase{k}", pwl(pulse_points(vddl, phases[k]))) for k in range(8)]

    # clock, reset and start
    lines += ["", "* logic inputs",
              f"vclk clk_source 0 pulse(0 {vddl} 200n {EDGE} {EDGE} {5e-9 - EDGE} 10n)", "rclk clk_source clk 50",
              f"vrst_n rst_n_source 0 {pwl(pulse_points(vddl, [300e-9]))}", "rrst_n rst_n_source rst_n 50",
              f"vstart start_source 0 {pwl(pulse_points(vddl, [start_time, start_time + 20e-9]))}", "rstart start_source start 50"]
    lines += [f"vmask{k} mask{k} 0 {vddl if mask >> k & 1 else 0}" for k in range(8)]
    masks = " ".join(f"mask{k}" for k in range(8))
    digital_masks = " ".join(f"d_mask{k}" for k in range(8))
    controls = " ".join(f"d_{name}" for name in CONTROLS)
    lines += [
        f"abridge [clk rst_n start comp_out {masks}] [d_clk d_rst_n d_start d_comp {digital_masks}] to_digital",
        f".model to_digital adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay={BRIDGE_DELAY:.6g} "
        f"fall_delay={BRIDGE_DELAY:.6g}",
        f"acontrol [d_clk d_rst_n d_start d_comp {digital_masks}] [{controls} d_busy d_valid] control",
        f'.model control d_cosim simulation="ivlng" sim_args=["{cosim}"]',
        f"aout [{controls}] [{' '.join(name + '_pin' for name in CONTROLS)}] to_analog",
        "abusy [d_busy] [busy_probe] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise={EDGE} t_fall={EDGE}",
    ]
    lines += [stdcells(name) for name in CONTROLS]
    lines += ["", "* circuit", dut()]

    # held values before the readout
    lines += [f".meas tran held{k} find v(xdut.xarray.hold{k}) at={start_time - 10e-9:.6g}" for k in range(8)]
    if probe:
        lines += crossing_probe(vddl, bin(mask).count("1"))
    lines += [*extra, f".tran 50p {end_time:.6g} 0 2n", ".end", ""]
    return "\n".join(lines)


def readout_measures(vddl):
    """The instants at which busy rises and falls, which bound the readout."""
    half = f"{vddl / 2:.6g}"
    return [f".meas tran readout_begin when v(busy_probe)={half} rise=1", f".meas tran readout_end when v(busy_probe)={half} fall=1"]


def crossing_probe(vddl, conversions):
    """The comparator's rises while a ramp runs in a readout, one for each conversion, and each ramp release.

    The comparator also rises while the bus is reset, so the probe passes it only while the ramp is released and the
    logic is busy. Crossing K then pairs with release K. A conversion without a crossing (under) leaves the last
    crossing unmeasured, which fails the run.
    """
    lines = ["* comparator crossings while a ramp runs",
             "aprobe_released d_ramp_rst d_released probe_inverter",
             "aprobe [d_released d_comp d_busy] d_probe probe_and",
             "aprobe_bridge [d_probe] [comp_probe] probe_bridge",
             f".model probe_inverter d_inverter rise_delay={PROBE_DELAY:.6g} fall_delay={PROBE_DELAY:.6g}",
             f".model probe_and d_and rise_delay={PROBE_DELAY:.6g} fall_delay={PROBE_DELAY:.6g}",
             f".model probe_bridge dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise={EDGE} t_fall={EDGE}"]
    for index in range(1, conversions + 1):
        lines += [f".meas tran release{index} when v(ramp_rst_pin)={vddl / 2:.6g} fall={index}",
                  f".meas tran crossing{index} when v(comp_probe)={vddl / 2:.6g} rise={index}"]
    return lines

