"""Device stress over a capture and the start of a readout"""

from collections import Counter

from . import capture, decks, device_stress, measure, spice

KINDS = ("sample_array", "level_shifter")
SHIFTERS = 18
RAW = "stress.raw"
# Run past the first cell's ramp release, six sequencer ticks after start.
END_TIME = decks.READOUT_START + 250e-9
READOUT_EDGES = {"bus_rst": "falls", "sel0": "rises", "ramp_rst": "falls"}


def top_text(conditions, saves=()):
    cosim = spice.link_cosim(conditions.folder, "stress")
    control = [".control", "set filetype=binary", "run", f"write {RAW}", ".endc"]
    extra = [f".save v({node})" for node in saves] + control
    top = decks.capture_top(conditions.vdd, conditions.vddl, capture.IREF, 0xFF, cosim, measure.staircase(), END_TIME, extra)
    return conditions.deck("device stress", top)


def judged(conditions):
    """Devices of the sampler, mux and level shifters in the deck, the supply node and the control nets."""
    devices, instances, _ = device_stress.enumerate_devices(top_text(conditions), conditions.folder / "stress", KINDS)
    if len(instances["sample_array"]) != 1 or len(instances["level_shifter"]) != SHIFTERS:
        raise device_stress.StressError(f"expected one sample array and {SHIFTERS} level shifters, found "
                                        f"{len(instances['sample_array'])} and {len(instances['level_shifter'])}")
    supply = instances["sample_array"][0][1]["vddh"]
    controls = device_stress.control_nets(instances["level_shifter"])
    return devices, supply, controls


def describe(users):
    return ", ".join(f"{device.path} {pair}" for device, pair in users[:3]) + (" and more" if len(users) > 3 else "")


def distinct(ranked, figure, count=8):
    """The worst pairs by a figure, one for each device name and terminal pair, so that copies do not crowd the list."""
    chosen, seen = [], set()
    for entry in sorted(ranked, key=lambda entry: -entry[figure]):
        device, pair = entry["users"][0]
        role = (device.path.rsplit(".", 1)[-1], pair)
        if role not in seen:
            seen.add(role)
            chosen.append(entry)
        if len(chosen) == count:
            break
    return chosen


def main():
    conditions = spice.Conditions()

    # find the judged devices in the deck
    devices, supply, controls = judged(conditions)
    groups = Counter(device.path.rsplit(".", 1)[0] for device in devices)
    print(f"judging {len(devices)} MOS devices in {len(groups)} subcircuit instances, {len(controls)} control nets", flush=True)

    # simulate with only the needed nodes saved
    terminals = {device.net(terminal) for device in devices for terminal in ("drain", "gate", "source")}
    nodes = sorted((terminals | {supply} | set(controls) | set(READOUT_EDGES)) - {"0"})
    spice.run(conditions.folder, "stress", top_text(conditions, nodes), minutes=60)
    time, waves = device_stress.read_raw(conditions.folder / "stress" / RAW)
    device_stress.check_swings(time, waves, READOUT_EDGES, decks.READOUT_START)
    result = device_stress.figures(time, waves, devices, supply, controls)

    # report the worst pairs
    print(f"settled VDDH {result['vddh_v']:.4f} V, {result['edges']} control edges, {len(time)} time points")
    for figure, title in (("edge_v", "at edges"), ("steady_v", "in steady state")):
        print(f"largest terminal voltages {title}:")
        for entry in distinct(result["ranked"], figure):
            print(f"  {entry['edge_v']:.4f} V at edges, {entry['steady_v']:.4f} V steady: {describe(entry['users'])}")
    print(f"worst at edges: {describe(result['edge_users'])} at {result['edge_time'] * 1e9:.3f} ns")
    print(f"worst in steady state: {describe(result['steady_users'])} at {result['steady_time'] * 1e9:.3f} ns")
    for name in ("vddh_v", "steady_v", "edge_v", "excursion_v"):
        print(f"{name} = {result[name]:.4f}")
    for name in ("excursion_ps", "excursion_tenth_ps"):
        print(f"{name} = {result[name]:.1f}")


if __name__ == "__main__":
    spice.guarded(main, "stress")
