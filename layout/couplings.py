"""Each hold node's extracted coupling to another cell's wires, and the bus's wiring, from the netlist that signoff wrote.

    python3 layout/couplings.py build/extracted/sample_array.spice

A later cell's falling edge moves an earlier held value by C / 1 pF of its swing: 0.3 fF is 1 mV at 3.3 V.
"""

import re
import sys
from collections import defaultdict

FOREIGN = re.compile(r"(?:track_b|track|sel_b|sel|hold)(\d)$|xbank_xcell(\d)_xswitch_\w+$")


def owner(net):
    found = FOREIGN.match(net)
    return found and int(found.group(1) or found.group(2))


def main(path):
    caps = defaultdict(float)
    for line in open(path):
        words = line.split()
        if words and words[0].startswith("Cw"):
            caps[tuple(sorted(words[1:3]))] += float(words[3])
    for k in range(8):
        hold = f"hold{k}"
        rows = sorted(((farads, b if a == hold else a) for (a, b), farads in caps.items() if hold in (a, b)), reverse=True)
        others = [(f, net) for f, net in rows if owner(net) not in (None, k) and not net.startswith("hold")]
        later = [(f, net) for f, net in others if owner(net) > k]
        total = sum(f for f, _ in rows)
        print(f"{hold}: wiring {total * 1e15:.1f} fF; other cells' wires, gates and plates: "
              + (", ".join(f"{net} {f * 1e18:.1f} aF" for f, net in others[:3]) or "none")
              + "; later cells: " + (", ".join(f"{net} {f * 1e18:.1f} aF" for f, net in later[:3]) or "none"))
    bus = sorted(((f, b if a == "bus" else a) for (a, b), f in caps.items() if "bus" in (a, b)), reverse=True)
    print(f"bus: wiring {sum(f for f, _ in bus) * 1e15:.1f} fF; track wires: "
          + (", ".join(f"{n} {f * 1e18:.1f} aF" for f, n in bus if n.startswith("track")) or "none"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/sample_array.spice")
