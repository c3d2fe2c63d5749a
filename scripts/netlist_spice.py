"""Synthesised logic as a transistor netlist"""

import json
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def kit_ports(text):
    """Port order of every subcircuit in the kit's cell netlist."""
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text):
        ports[match[1]] = match[2].split()
    if not ports:
        raise NetlistError("the cell netlist holds no subcircuit")
    return ports


def bit_names(module):
    """A net name for every bit, from the module's named nets."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                plain = re.sub(r"[^\w]", "_", name).strip("_")
                names[bit] = plain if len(bits) == 1 else f"{plain}_{index}"
    return names


def convert(design, top, ports, supply="VDD", ground="VSS"):
    """The top module as one .subckt, its ports bit by bit, then the supplies."""
    if top not in design.get("modules", {}):
        raise NetlistError(f"no module {top} in the netlist")
    module = design["modules"][top]
    names = bit_names(module)

    def net(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit!r} on a cell pin: tie cells are missing")
        return names[bit]

    pins = []
    for name, port in module["ports"].items():
        pins += [names[bit] for bit in port["bits"]]
    lines = [f".subckt {top} {' '.join(pins)} {supply} {ground}"]
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in ports:
            raise NetlistError(f"{instance} is a {kind}, which the cell netlist lacks")
        nodes = []
        for pin in ports[kind]:
            if pin in ("VDD", "VPWR"):
                nodes.append(supply)
            elif pin in ("VSS", "VGND"):
                nodes.append(ground)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"{instance}.{pin} is {len(bits)} bits wide")
                nodes.append(net(bits[0]))
            else:
                raise NetlistError(f"{instance}.{pin} is not connected")
        label = re.sub(r"[^\w]", "_", instance).strip("_")
        lines.append(f"x{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    source, cells, top, output = sys.argv[1:5]
    design = json.loads(Path(source).read_text())
    text = convert(design, top, kit_ports(Path(cells).read_text()))
    Path(output).write_text(f"* {top} from synthesis, written by scripts/netlist_spice.py\n" + text)
    print(f"wrote {output}: {text.count(chr(10)) - 2} cells")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, KeyError, ValueError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        sys.exit(1)
