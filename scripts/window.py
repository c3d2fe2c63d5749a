"""Window ends at the corner"""

from . import capture, measure, spice

ENDS = (1.295, 0.505)
CELLS = (capture.HIGH, capture.LOW)


def main():
    conditions = spice.Conditions()

    # capture both ends of the range on the correction cells
    # The capture goes without the crossing probe, whose measure of a cell that reads under would fail the run
    # before the flag is printed.
    iref, vrst = capture.trim(conditions)
    levels = measure.staircase(*ENDS)
    codes, _, _, _ = capture.capture(conditions, iref, list(CELLS), "window", levels=levels, vrst=vrst, probe=False)
    print(f"iref_trim_ua = {iref * 1e6:.4f}")
    print(f"vrst_trim_v = {vrst:.5f}")
    flagged = []
    for cell in CELLS:
        entry = codes[cell]
        flags = "over" if entry["over"] else "under" if entry["under"] else "none"
        print(f"cell {cell} at {levels[cell]:.3f} V: code {entry['code']}, flag {flags}")
        print(f"code_cell{cell} = {entry['code']}")
        if entry["over"] or entry["under"]:
            flagged.append(cell)
    print(f"flagged_cells = {len(flagged)}")

    # locate the window on the line through both ends
    if flagged:
        print(f"window ends not located: cells {flagged} read a flag")
        return
    line = measure.correction_line(codes, levels, *CELLS)
    low, high = measure.window_ends(line)
    print(f"window_low_v = {low:.5f}")
    print(f"window_high_v = {high:.5f}")


if __name__ == "__main__":
    spice.guarded(main, "window")
