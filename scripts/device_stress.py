"""Terminal voltages of MOS devices"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVES = {"cap_cmim", "cparasitic", "rsil", "rppd", "rhigh", "dantenna", "dpantenna"}
GROUND = {"0", "gnd"}
SUPPLY_PORTS = {"vddh", "vddl", "vss", "vdd"}
PAIRS = (("gate", "drain"), ("gate", "source"), ("drain", "source"))
SETTLE_TIME = 1e-9
# The logic's buffers kick their outputs before they move, so an edge is taken to start one bench edge time
# (100 ps) before its control leaves the old level.
EDGE_LEAD = 100e-12
SWING = 0.3


class StressError(MeasureError):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str

    def net(self, terminal):
        return getattr(self, terminal)


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


# Netlist text

def logical_lines(text):
    """Lines with comments dropped, continuations joined, spaces around '=' closed, in lower case."""
    joined = []
    for raw in text.splitlines():
        line = re.sub(r"(;|\s\$\s|\s//).*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise StressError(f"continuation with nothing before it: {raw.strip()}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line).lower() for line in joined]


def words(line):
    """Words of a line, with braced and quoted expressions kept whole."""
    return re.findall(r"""(?:[^\s{'"]|\{[^}]*\}|'[^']*'|"[^"]*")+""", line)


def read_deck(text, folder):
    """Subcircuits (the first definition wins, as in ngspice) and the top-level lines of a deck and its includes."""
    subcircuits, top, inside = {}, [], None
    lines = logical_lines(text)
    in_control = False
    while lines:
        line = lines.pop(0)
        head = line.split()[0]
        if head == ".control":
            in_control = True
            continue
        if head == ".endc":
            in_control = False
            continue
        if in_control:
            continue

        # expand includes in place
        if head in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            path = Path(name) if Path(name).is_absolute() else Path(folder) / name
            if not path.exists():
                raise StressError(f"included file {path} is missing")
            lines[:0] = logical_lines(path.read_text())
            continue

        if head == ".subckt":
            if inside is not None:
                raise StressError(f"nested subcircuit {line.split()[1]} inside {inside.name}")
            fields = words(line)
            ports = [word for word in fields[2:] if "=" not in word and word != "params:"]
            inside = Subcircuit(fields[1], ports, [])
        elif head.startswith(".ends"):
            if inside is None:
                raise StressError(f"{line} without a .subckt")
            subcircuits.setdefault(inside.name, inside)
            inside = None
        elif head == ".end":
            break
        elif inside is not None:
            inside.lines.append(line)
        else:
            top.append(line)
    if inside is not None:
        raise StressError(f"subcircuit {inside.name} has no .ends")
    return subcircuits, top


def instance(line):
    """Name, nets and subcircuit of an X line."""
    fields = [word for word in words(line) if "=" not in word]
    if "params:" in fields:
        fields = fields[:fields.index("params:")]
    if len(fields) < 2:
        raise StressError(f"unreadable instance: {line}")
    return fields[0], fields[1:-1], fields[-1]


def flatten(subcircuits, lines, path, nets, kinds, region, found):
    """Collect MOS devices under instances of the given kinds, with their nets named as ngspice names them."""
    def net_name(local):
        if local in GROUND:
            return "0"
        if local in nets:
            return nets[local]
        return f"{path}.{local}" if path else local

    for line in lines:
        head = line.split()[0]
        if head.startswith("."):
            continue
        letter = head[0]
        if letter != "x":
            if region and letter not in "rcd":
                raise StressError(f"{region}: element {head} is neither a kit device nor a subcircuit")
            continue
        name, connected, model = instance(line)
        child_path = f"{path}.{name}" if path else name
        if model in subcircuits:
            child = subcircuits[model]
            if len(connected) != len(child.ports):
                raise StressError(f"{child_path}: {len(connected)} nets for the {len(child.ports)} ports of {model}")
            child_nets = {port: net_name(net) for port, net in zip(child.ports, connected)}
            child_region = region
            if model in kinds:
                child_region = child_path
                found.setdefault(model, []).append((child_path, child_nets))
            flatten(subcircuits, child.lines, child_path, child_nets, kinds, child_region, found)
        elif model in MOS:
            if len(connected) != 4:
                raise StressError(f"{child_path}: a MOS needs drain, gate, source and bulk")
            if region:
                drain, gate, source = (net_name(net) for net in connected[:3])
                found.setdefault("devices", []).append(Device(child_path, model, drain, gate, source))
        elif region and model not in PASSIVES:
            raise StressError(f"{region}: {child_path} is an instance of {model}, which is not defined")


def enumerate_devices(text, folder, kinds):
    """MOS devices inside every instance of the named subcircuits, and the instances of each kind with their nets."""
    subcircuits, top = read_deck(text, folder)
    if missing := [kind for kind in kinds if kind not in subcircuits]:
        raise StressError(f"the deck defines no {', '.join(missing)}")
    found = {}
    flatten(subcircuits, top, "", {}, set(kinds), "", found)
    return found.get("devices", []), {kind: found.get(kind, []) for kind in kinds}, subcircuits


def control_nets(instances):
    """Nets on the signal ports of the given instances, where control edges are seen."""
    nets = []
    for _, ports in instances:
        nets += [net for port, net in ports.items() if port not in SUPPLY_PORTS and net != "0" and net not in nets]
    return nets


# Raw files

def read_raw(path):
    """Time and named voltages from an ngspice binary raw file of one real plot."""
    path = Path(path)
    if not path.exists():
        raise StressError(f"raw file {path} is missing")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} has no binary section")
    header = blob[:marker].decode("latin-1").splitlines()
    fields, names, reading = {}, [], False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise StressError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            reading = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: the header gives no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path}: complex data")
    if len(names) != count or count < 2 or names[0] != "time":
        raise StressError(f"{path}: expected time and {count - 1} variables, read {names[:3]}")
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise StressError(f"{path}: {len(data)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: data are not finite")
    time = values[:, 0].copy()
    if points < 2 or np.any(np.diff(time) < 0):
        raise StressError(f"{path}: time does not run forward")
    waves = {}
    for index, name in enumerate(names[1:], 1):
        match = re.fullmatch(r"v\((.+)\)", name)
        waves[match[1] if match else name] = values[:, index].copy()
    return time, waves


# Figures

def settled_supply(time, supply):
    """The supply's settled level, the median of its second half, and the time it first reaches 99 % of it."""
    level = float(np.median(supply[time >= time[-1] / 2]))
    if level <= 0:
        raise StressError(f"the supply settles at {level} V")
    reached = np.nonzero(supply >= 0.99 * level)[0]
    return level, float(time[reached[0]])


def transitions(time, wave, after):
    """(begin, end) of each swing of a wave across its range after `after`, from leaving the old level's tenth of
    the swing to reaching the new one's; none if it swings less than SWING."""
    late = time >= after
    if not np.any(late):
        return []
    low, high = float(np.min(wave[late])), float(np.max(wave[late]))
    if high - low < SWING:
        return []
    middle, band = (low + high) / 2, 0.1 * (high - low)
    above = wave > middle
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if time[index + 1] < after:
            continue
        old, new = (low, high) if above[index + 1] else (high, low)
        begin = index
        while begin > 0 and abs(wave[begin] - old) > band:
            begin -= 1
        end = index + 1
        while end < len(wave) - 1 and abs(wave[end] - new) > band:
            end += 1
        found.append((float(time[begin]), float(time[end])))
    return found


def check_swings(time, waves, senses, after):
    """Fail unless each named net swings after `after` and ends on the side that its sense gives."""
    for net, sense in senses.items():
        if net not in waves:
            raise StressError(f"control node {net} was not saved")
        wave = waves[net][time >= after]
        moved = wave[-1] - wave[0] if sense == "rises" else wave[0] - wave[-1]
        if not transitions(time, waves[net], after) or moved <= 0:
            raise StressError(f"{net} never {sense} after {after * 1e9:.1f} ns")


def steady_mask(time, start, swings, settle=SETTLE_TIME, lead=EDGE_LEAD):
    """True where the circuit is in steady state: from start plus settle on, except from lead before each swing
    to settle after it."""
    mask = time >= start + settle
    for begin, end in swings:
        mask &= ~((time >= begin - lead) & (time < end + settle))
    return mask


def pair_voltages(devices, waves, length):
    """|V| of every terminal pair, keyed by the net pair, with the devices that see it."""
    def wave(net):
        if net == "0":
            return np.zeros(length)
        if net not in waves:
            raise StressError(f"node {net} was not saved")
        return waves[net]

    pairs = {}
    for device in devices:
        for first, second in PAIRS:
            nets = (device.net(first), device.net(second))
            key = tuple(sorted(nets))
            if key not in pairs:
                pairs[key] = (np.abs(wave(nets[0]) - wave(nets[1])), [])
            pairs[key][1].append((device, f"{first}-{second}"))
    return pairs


def duration_above(time, wave, threshold, peak):
    """Length of the run above threshold that contains the peak index, with crossings interpolated."""
    if wave[peak] <= threshold:
        return 0.0
    start = peak
    while start > 0 and wave[start - 1] > threshold:
        start -= 1
    end = peak
    while end < len(wave) - 1 and wave[end + 1] > threshold:
        end += 1

    def crossing(inside, outside):
        fraction = (wave[inside] - threshold) / (wave[inside] - wave[outside])
        return time[inside] + fraction * (time[outside] - time[inside])

    begin = crossing(start, start - 1) if start > 0 else time[start]
    finish = crossing(end, end + 1) if end < len(wave) - 1 else time[end]
    return float(finish - begin)


def figures(time, waves, devices, supply_net, edge_nets):
    """Steady and edge figures of the device stress, with the worst devices."""
    if not devices:
        raise StressError("no MOS device to judge")
    if supply_net not in waves:
        raise StressError(f"the supply node {supply_net} was not saved")
    vddh, settled = settled_supply(time, waves[supply_net])
    swings = []
    for net in edge_nets:
        if net not in waves:
            raise StressError(f"control node {net} was not saved")
        swings += transitions(time, waves[net], settled)
    if not swings:
        raise StressError("no control edge was found after the supply settled")
    steady = steady_mask(time, settled, swings)
    if not np.any(steady):
        raise StressError("no steady-state interval")

    ranked = []
    for key, (voltage, users) in pair_voltages(devices, waves, len(time)).items():
        peak = int(np.argmax(voltage))
        steady_peak = int(np.flatnonzero(steady)[np.argmax(voltage[steady])])
        ranked.append({"nets": key, "users": users, "voltage": voltage, "edge_v": float(voltage[peak]), "peak": peak,
                       "steady_v": float(voltage[steady_peak]), "steady_peak": steady_peak})
    worst_edge = max(ranked, key=lambda entry: entry["edge_v"])
    worst_steady = max(ranked, key=lambda entry: entry["steady_v"])
    peak = worst_edge["peak"]
    result = {
        "vddh_v": vddh,
        "steady_v": worst_steady["steady_v"],
        "edge_v": worst_edge["edge_v"],
        "excursion_v": worst_edge["edge_v"] - vddh,
        "excursion_ps": 1e12 * duration_above(time, worst_edge["voltage"], vddh, peak),
        "excursion_tenth_ps": 1e12 * duration_above(time, worst_edge["voltage"], 1.1 * vddh, peak),
        "edge_time": float(time[peak]),
        "steady_time": float(time[worst_steady["steady_peak"]]),
        "edge_users": worst_edge["users"],
        "steady_users": worst_steady["users"],
        "edges": len(swings),
    }
    result["ranked"] = sorted(ranked, key=lambda entry: -entry["edge_v"])
    return result
