"""Aperture delay and settling of the eight cells"""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import decks, measure, spice

SLEW = 45e6
CENTRE = 0.9
STATIC = (0.6, 1.2)
FIRST_SAMPLE = 400e-9
STEP = (1.1, 1.3)
STEP_BEFORE = 1.5e-9
SETTLED_CELL = 3
# Read each held value soon after its own phase edge. A held node keeps 0.15 % of the rail's later swing and 0.17 %
# of its tracking neighbour's, so read at the burst's end each earlier cell came out 3 ps later.
HELD_AFTER = 1.2e-9


def samples():
    return [FIRST_SAMPLE + decks.SPACING * k for k in range(8)]


def top(conditions, rail, extra=(), steps=(10e-12, 20e-12)):
    """A burst of all eight cells with the readout idle, and the held values and phase edges measured.

    steps gives the print step and the largest time step. A 2 ns largest step moved the delays by 0.5 ps and the
    held values by 0.07 mV against 20 ps at tt, in a seventh of the time.
    """
    vddl = conditions.vddl
    times = samples()
    end = times[-1] + 20e-9
    lines = [decks.supplies(conditions.vdd, vddl, 5e-6), f"vrail rail_source 0 {decks.pwl(rail)}",
             f"rrail rail_source rail {decks.RAIL_IMPEDANCE}", ""]
    lines += [decks.drivers(f"phase{k}", decks.pwl(decks.pulse_points(vddl, [time - decks.PHASE_WIDTH, time])))
              for k, time in enumerate(times)]
    lines += resting_controls(vddl)
    lines += ["", decks.dut()]
    lines += [f".meas tran held{k} find v(xdut.xarray.hold{k}) at={time + HELD_AFTER:.6g}"
              for k, time in enumerate(times)]
    lines += [f".meas tran fall{k} when v(phase{k})={vddl / 2} fall=1 td={time - 1e-9:.6g}" for k, time in enumerate(times)]
    lines += [*extra, f".tran {steps[0]:.6g} {end:.6g} 0 {steps[1]:.6g}", ".end", ""]
    return "\n".join(lines)


def resting_controls(vddl):
    """The readout's controls as between readouts, both resets closed and no cell selected, from the start.

    Hold them from time 0: driven up with the supplies, the ramp reset closed at 87 ns at slow_cold with the ramp's
    cascode shorted, and the run stopped with a time step too small.
    """
    return [decks.drivers(name, f"dc {vddl if name in ('bus_rst', 'ramp_rst') else 0}") for name in decks.CONTROLS]


def slewing(slope):
    """The rail through CENTRE at the middle of the burst, slewing at `slope` volts a second over the whole burst."""
    times = samples()
    middle = (times[0] + times[-1]) / 2
    start, stop = times[0] - decks.PHASE_WIDTH - 2e-9, times[-1] + 2e-9

    def level(time):
        return CENTRE + slope * (time - middle)

    on, full = decks.SUPPLY_RAMP
    return [(0, 0), (on, 0), (full, level(start)), (start, level(start)), (stop, level(stop))]


def static(volts):
    on, full = decks.SUPPLY_RAMP
    return [(0, 0), (on, 0), (full, volts)]


def step():
    """A rail step of STEP through the source impedance, STEP_BEFORE ahead of the checked cell's sample."""
    on, full = decks.SUPPLY_RAMP
    time = samples()[SETTLED_CELL] - STEP_BEFORE
    return [(0, 0), (on, 0), (full, STEP[0]), (time, STEP[0]), (time + decks.EDGE, STEP[1])], time


def aperture_delays(rising, falling, low, high, falls, slope):
    """Each cell's delay from its phase pin's falling edge to its sampling instant, from its held values on a rising and a falling rail and at two static levels.

    The static runs give each cell's gain and offset, so a held value maps back to the rail level that it sampled,
    and the slewing rail maps that level to a time. The two slopes average the residue of the straight line.
    """
    instants = []
    for k in range(8):
        gain = (high[k] - low[k]) / (STATIC[1] - STATIC[0])
        if not 0.5 < gain < 1.5:
            raise measure.MeasureError(f"cell {k} gain {gain:.4f} from the static runs is not a sampler's")
        offset = low[k] - gain * STATIC[0]
        times = []
        for held, sign in ((rising[k], 1), (falling[k], -1)):
            sampled = (held - offset) / gain
            times.append(sign * (sampled - CENTRE) / slope)
        instants.append(float(np.mean(times)))
    middle = (samples()[0] + samples()[-1]) / 2
    return [middle + instant - fall for instant, fall in zip(instants, falls)]


def spread(values):
    if not values or any(math.isnan(value) for value in values):
        raise measure.MeasureError("no aperture delay to compare")
    return max(values) - min(values)


def main():
    conditions = spice.Conditions()
    names = [f"held{k}" for k in range(8)] + [f"fall{k}" for k in range(8)]
    rising = slewing(SLEW)
    falling = slewing(-SLEW)
    rail_step, step_time = step()
    waveform = "settle.dat"
    runs = {
        "rising": top(conditions, rising),
        "falling": top(conditions, falling),
        "static_low": top(conditions, static(STATIC[0])),
        "static_high": top(conditions, static(STATIC[1])),
        "step": top(conditions, rail_step, [".control", "run",
                                            "set wr_singlescale", f"wrdata {waveform} v(rail) v(xdut.xarray.hold{SETTLED_CELL})",
                                            ".endc"]),
    }

    # run the five bursts side by side
    def simulate(item):
        name, text = item
        return name, measure.read_figures(spice.run(conditions.folder, name, conditions.deck(name, text)), names)

    with ThreadPoolExecutor(len(runs)) as pool:
        figures = dict(pool.map(simulate, runs.items()))

    def held(name):
        return [figures[name][f"held{k}"] for k in range(8)]

    falls = [figures["rising"][f"fall{k}"] for k in range(8)]
    delays = aperture_delays(held("rising"), held("falling"), held("static_low"), held("static_high"), falls, SLEW)
    for k, delay in enumerate(delays):
        print(f"aperture_cell{k}_ps = {delay * 1e12:.1f}")
    print(f"aperture_mean_ps = {np.mean(delays) * 1e12:.1f}")
    print(f"aperture_spread_ps = {spread(delays) * 1e12:.1f}")

    # settling of the checked cell after the step
    data = np.loadtxt(conditions.folder / "step" / waveform)
    if data.ndim != 2 or data.shape[1] < 3:
        raise measure.MeasureError(f"{waveform} has no time, rail and hold columns")
    window = (data[:, 0] > step_time - 0.5e-9) & (data[:, 0] < samples()[SETTLED_CELL] + 8e-9)
    np.savetxt(conditions.folder / "settling.csv", np.column_stack([data[window, 0] - step_time, data[window, 1],
                                                                    data[window, 2]]),
               delimiter=",", header="time_after_step_s,rail_v,hold_v", comments="")
    print(f"step_time_ns = {step_time * 1e9:.3f}")
    print(f"held_after_step_v = {figures['step'][f'held{SETTLED_CELL}']:.6f}")


if __name__ == "__main__":
    spice.guarded(main, "aperture")
