"""Sample array layout"""

# Floorplan, in um. Cell k's column is x in [k*P, (k+1)*P], all eight alike, from the bottom edge up:
#   strap row   y 0.7-6.4   the rail strap (Metal2, 3 and 4) over the main switch, bottom_switch and bottom_early,
#                           with track and track_b coming in from the bottom edge on Metal1 under it
#   switch row  y 6.4-18.7  the boost capacitor (west) with the dummy under it, the other switch devices (east)
#   cap row     y 20.6-47.6 the hold capacitors on one VSS Metal5 plate; under the plate the hold wires run on
#                           Metal3, with VSS shields, to the mux under cells 3 and 4, whose selects come down from
#                           the top edge
# Columns -1 and 8 give cells 0 and 7 what a middle cell has beside it within the extraction's 8 um reach, all on
# VSS: a dummy hold capacitor with its top plate on the plate, and in the switch row the nearest wires of a previous
# cell (west) or the boost capacitor of a next one (east). Columns -2 and 9 hold the rail charge, RAIL_CHARGE_PF
# each, at the hold capacitor's height, so they widen with it. The strap runs on through the dummy columns to them.
# VDDH reaches the mux up column -1 and under the plate, away from every switch.
# With 1 pF a side the array is 329.52 x 48.20 um (15,883 um2; the eight cells' columns are 220 x 48.2 um).
# Each hold node leaves its switch by its own stack, between its boost and hold capacitors, and then runs under the
# VSS plate, where it meets no other cell's track, track_b, select wire, gate or boost capacitor.

# Rail resistance, counted with the kit's worst sheet and via resistances (SG13G2 process specification, sections
# 2.13 and 2.14: Metal2-4 103 mohm/sq, Via1-3 20 ohm, Cont 22 ohm; typical 88 mohm/sq, 9 ohm, 17 ohm). The pin is at
# x = 4P, and the farthest switch, cell 0's main switch, has its rail strips about x = 11.3, so 98.7 um away:
#   strap, Metal2+3+4 in parallel, 5.7 um wide: 98.7 / 5.7 = 17.3 squares x 0.103 ohm / 3 layers     0.59 ohm
#   Via2 and Via3 stitching the strap, 4 rows every 0.96 um (about 110 each along a cell), at most      0.20 ohm
#   Via1 onto the main switch's rail strips, 2 x 11 on the outer strips and 11 on the middle one: 20 / 55   0.36 ohm
#   pin to the switch's source metal: 1.15 ohm at most (0.76 ohm typical)
#   the rail strips' 3 x 14 contacts inside the device add 0.52 ohm at most (0.40 typical): 1.67 ohm in all.
# The strap's runs beyond cells 0 and 7 feed only the rail charge and lie outside this path.
# Run headless as `make layout` does, with KLAYOUT_PATH on the kit's KLayout folder so that SG13_dev is registered.

import os

import klayout.db as db

OUT = os.environ.get("SAMPLE_ARRAY_GDS", "build/layout/sample_array.gds")

# Every device size, by the schematic's instance names (PCell, w, l, fingers).
SIZES = {
    "Xmain":          ("nmosHV", "20u", "0.45u", 4),
    "Xdummy":         ("nmosHV", "7u", "0.45u", 2),
    "Xboost":         ("cmim", "16.33u", "16.33u", 1),
    "Xcharge":        ("pmosHV", "2u", "0.45u", 1),
    "Xbottom_reset":  ("nmosHV", "2u", "0.45u", 1),
    "Xtop_switch":    ("pmosHV", "6u", "0.45u", 2),
    "Xbottom_switch": ("nmosHV", "4u", "0.45u", 1),
    "Xbottom_early":  ("nmosHV", "0.6u", "0.45u", 1),
    "Xpgate_high":    ("pmosHV", "1u", "0.45u", 1),
    "Xpgate_low":     ("nmosHV", "2u", "0.45u", 1),
    "Xgate_cascode":  ("nmosHV", "4u", "0.45u", 1),
    "Xgate_off":      ("nmosHV", "4u", "0.45u", 1),
    "Xhold":          ("cmim", "25.82u", "25.82u", 1),
    "Xsel_n":         ("nmosHV", "0.5u", "0.45u", 1),
    "Xsel_p":         ("pmosHV", "1.5u", "0.45u", 1),
    "Xreset_n":       ("nmosHV", "0.5u", "0.45u", 1),
    "Xreset_p":       ("pmosHV", "0.5u", "0.45u", 1),
}

P = 27.5          # cell pitch
CELLS = 8

# Rail charge on each side, in pF: one cap_cmim at the hold capacitor's height in each outboard column, so a larger
# charge makes that column wider. It must equal rail_charge in analog/hold_bank.spice.
RAIL_CHARGE_PF = 1.5
CMIM_FF_PER_UM2 = 1.5
SIZES["Xend"] = ("cmim", f"{RAIL_CHARGE_PF * 1e3 / (CMIM_FF_PER_UM2 * 25.82):.2f}u", "25.82u", 1)

# GDS layers
ACT, POLY, CONT, M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), \
    (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
NWELL, TGO = (31, 0), (44, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = [V1, V2, V3, V4]

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("sample_array")
pcells = {}
cuts = []          # x of the main switches' hold strips, kept out of the strap's Metal2


def nm(v):
    return int(round(v * 200)) * 5  # um to nm on the 5 nm grid


def rect(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def wire(layer, x1, y1, x2, y2, w):
    """A straight wire of width w from (x1, y1) to (x2, y2), square ends reaching w/2 past both points."""
    rect(layer, min(x1, x2) - w / 2, min(y1, y2) - w / 2, max(x1, x2) + w / 2, max(y1, y2) + w / 2)


def path(layer, points, w):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wire(layer, x1, y1, x2, y2, w)


def via(lo, hi, x, y):
    """Vias from metal index lo to hi (1 = Metal1 ... 5 = Metal5) at (x, y), with pads that meet every enclosure and area."""
    for n in range(lo, hi):
        rect(VIAS[n - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for n in range(lo, hi + 1):
        half = 0.155 if n == 1 else 0.19
        rect(METALS[n - 1], x - half, y - half, x + half, y + half)


def pcell(key, x, y):
    kind, w, l, ng = SIZES[key]
    params = {"w": w, "l": l} | ({"ng": str(ng)} if kind != "cmim" else {})
    name = (kind, tuple(sorted(params.items())))
    if name not in pcells:
        pcells[name] = ly.create_cell(kind, "SG13_dev", params)
    top.insert(db.CellInstArray(pcells[name].cell_index(), db.Trans(nm(x), nm(y))))
    return pcells[name]


def tie(kind, x, y):
    """A 1 um square ptap1 or ntap1 at (x, y), lower left corner of its Activ."""
    name = (kind, ())
    if name not in pcells:
        pcells[name] = ly.create_cell(kind, "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(db.CellInstArray(pcells[name].cell_index(), db.Trans(nm(x), nm(y))))


def um(text):
    return float(text.rstrip("u"))


class Mos:
    """A MOS PCell placed with its Activ's lower left corner at (x, y); its fingers stand upright."""

    def __init__(self, key, x, y):
        kind, w, l, ng = SIZES[key]
        self.x, self.y, self.ng, self.wf = x, y, ng, um(w) / ng
        self.top = y + self.wf
        cell = pcell(key, x, y)
        pitch = 0.38 + um(l)   # contact strip 0.16 um, 0.11 um to the gate on each side
        self.strips = [x + 0.15 + pitch * i for i in range(ng + 1)]           # centres of the S/D Metal1 strips
        self.fingers = [x + 0.34 + pitch * i + um(l) / 2 for i in range(ng)]  # centres of the gate fingers
        self.right = x + 0.3 + pitch * ng
        # The PCell must have drawn what is assumed here, with contacts on every strip: it breaks some sizes silently.
        found = sorted(p.bbox().center().x for p in db.Region(cell.begin_shapes_rec(ly.layer(*M1))).merged().each())
        conts = db.Region(cell.begin_shapes_rec(ly.layer(*CONT)))
        if [round(v / 1000 + x, 3) for v in found] != [round(v, 3) for v in self.strips] or \
                any(conts.interacting(db.Region(db.Box(nm(v - x) - 10, 0, nm(v - x) + 10, nm(self.wf)))).is_empty() for v in self.strips):
            raise RuntimeError(f"{key}: the {kind} PCell with w={w} l={l} ng={ng} is not drawn as expected")

    def gate(self, side="N", bar=False):
        """Contacts on each finger beyond the Activ on one side, with Metal1 pads (joined by a Metal1 bar if bar)."""
        if side == "N":
            p1, p2, c1, c2, m1, m2 = self.top, self.top + 0.495, self.top + 0.26, self.top + 0.42, self.top + 0.185, self.top + 0.495
        else:
            p1, p2, c1, c2, m1, m2 = self.y - 0.495, self.y, self.y - 0.42, self.y - 0.26, self.y - 0.495, self.y - 0.185
        for fx in self.fingers:
            rect(POLY, fx - 0.225, p1, fx + 0.225, p2)
            rect(CONT, fx - 0.08, c1, fx + 0.08, c2)
            rect(M1, fx - 0.15, m1, fx + 0.15, m2)
        if self.ng > 1:
            rect(POLY, self.fingers[0] - 0.225, p1 + (0.18 if side == "N" else 0.135), self.fingers[-1] + 0.225, p2 - (0 if side == "N" else 0.18))
            if bar:
                rect(M1, self.fingers[0] - 0.15, m1, self.fingers[-1] + 0.15, m2)
        return (self.fingers[0], (m1 + m2) / 2)

    def extend(self, i, y, w=0.16):
        """Run strip i's Metal1 on to y."""
        s = self.strips[i]
        rect(M1, s - w / 2, min(y, self.y), s + w / 2, max(y, self.top))

    def tap(self, i, y, lo=1, hi=2):
        """A via stack on strip i at height y."""
        via(lo, hi, self.strips[i], y)


def label(metal, text, x, y, w=0.4, h=0.4):
    """A port label as the kit's LVS reads it: text on the metal's label purpose 25 over a pin shape (purpose 2)."""
    rect((metal[0], 2), x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    rect(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    top.shapes(ly.layer(metal[0], 25)).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# ---------------------------------------------------------------------------------------------------------------
# Vertical plan
STRAP = (0.7, 6.4)           # rail strap, Metal2-4
MAIN_Y = 1.5                 # Activ bottom of the main switch
ROW_TOP = 6.5                # Activ top of the strap row
VDDH_Y = (7.2, 7.7)          # VDDH line, Metal4
BOOST_Y = 1.2                # boost MIM bottom
NMOS_Y = 8.6                 # Activ bottom of the switch's NMOS row
PMOS_Y = 14.6                # Activ bottom of the switch's PMOS row
HOLD_STACK = (8.5, 20.05)    # hold node: Metal5 island and TopVia1 between the boost and hold capacitors
PLATE = (20.6, 47.62)        # VSS Metal5 plate of the hold capacitors
HOLD_Y = 21.2                # hold MIM bottom
TOP_EDGE = 48.2
MIM_GAP = P - 25.82          # between the MIMs of neighbouring columns
TRACKS = [25.7, 26.9, 28.1, 29.3]   # hold wires under the plate, south to north, with VSS shields between


def track_y(k):
    """Hold wire k's track: the cells nearest the mux take the tracks nearest the capacitors, so that no wire crosses another."""
    return TRACKS[3 - k] if k < 4 else TRACKS[k - 4]


def switch(k):
    """Cell k's bootstrapped switch, its wiring and its ties; returns the x of its hold stack."""
    o = k * P

    # Strap row: main switch, bottom_switch and bottom_early, their rail strips under the strap.
    main = Mos("Xmain", o + 9.5, MAIN_Y)
    bsw = Mos("Xbottom_switch", o + 14.0, ROW_TOP - um(SIZES["Xbottom_switch"][1]))
    bearly = Mos("Xbottom_early", o + 15.7, ROW_TOP - um(SIZES["Xbottom_early"][1]))
    # Via1 on the rail strips: two columns on the outer strips, widened away from the hold strips, one on the middle
    # strip, which lies between them. The strap's Metal2 leaves the hold strips uncovered (see rail_strap).
    for i, cols in ((0, (0, -0.41)), (2, (0,)), (4, (0, 0.41))):
        s = main.strips[i]
        rect(M1, s + min(cols) - 0.145, main.y, s + max(cols) + 0.145, main.top)
        for j in range(11):
            yv = main.y + 0.2 + 0.44 * j
            for dx in cols:
                rect(V1, s + dx - 0.095, yv - 0.095, s + dx + 0.095, yv + 0.095)
    cuts.extend(main.strips[i] for i in (1, 3))
    rect(M1, main.strips[4], bsw.y, bsw.strips[0], bsw.top)   # bottom_switch's rail strip shares main's vias too
    for dev, i in ((bsw, 0), (bearly, 1)):
        s = dev.strips[i]
        rect(M1, s - 0.145, dev.y, s + 0.145, dev.top)
        n = max(1, int((dev.wf - 0.4) / 0.41) + 1)
        for j in range(n):
            yv = dev.top - 0.3 - 0.41 * j
            rect(V1, s - 0.095, yv - 0.095, s + 0.095, yv + 0.095)
    # Main gate: contacts on a poly bar beyond the rail strips, joined on Metal2 with bottom_switch's gate.
    gy = main.top + 0.34
    rect(POLY, main.x, main.top + 0.18, main.right, main.top + 0.5)
    for i in (0, 2, 4):
        s = main.strips[i]
        rect(CONT, s - 0.08, gy - 0.08, s + 0.08, gy + 0.08)
        rect(M1, s - 0.15, main.top + 0.185, s + 0.15, main.top + 0.495)
        rect(V1, s - 0.095, gy - 0.095, s + 0.095, gy + 0.095)
    bsw.gate("N")
    fx = bsw.fingers[0]
    rect(V1, fx - 0.095, gy - 0.095, fx + 0.095, gy + 0.095)
    rect(M2, main.strips[0] - 0.15, gy - 0.15, fx + 0.15, gy + 0.15)
    rect(V2, fx - 0.6 - 0.095, gy - 0.095, fx - 0.6 + 0.095, gy + 0.095)
    gate_x = o + 27.15
    rect(M3, fx - 0.75, gy - 0.15, gate_x + 0.15, gy + 0.15)                     # gate run east to the zone
    rect(V2, gate_x - 0.095, gy - 0.095, gate_x + 0.095, gy + 0.095)
    rect(M2, gate_x - 0.15, gy - 0.15, gate_x + 0.15, 16.15)                       # gate riser at the east edge

    # Hold: main's hold strips and the dummy's strips on one Metal1 bar, then up the riser to the hold stack.
    hx = o + HOLD_STACK[0]
    dummy = Mos("Xdummy", o + 6.2, 8.3)
    for i in (1, 3):
        main.extend(i, 7.65)
    for i in range(3):
        dummy.extend(i, 7.35)
    rect(M1, dummy.strips[0] - 0.08, 7.35, main.strips[3] + 0.08, 7.65)
    via(1, 2, hx, 7.5)
    rect(M2, hx - 0.15, 7.5, hx + 0.15, HOLD_STACK[1])
    via(2, 5, hx, HOLD_STACK[1])
    rect(TV1, hx - 0.21, HOLD_STACK[1] - 0.21, hx + 0.21, HOLD_STACK[1] + 0.21)
    rect(M5, hx - 0.31, HOLD_STACK[1] - 0.31, hx + 0.31, HOLD_STACK[1] + 0.31)
    rect(TM1, hx - 0.82, HOLD_STACK[1] - 0.82, hx + 0.82, HOLD_Y + 0.6)

    # Dummy gate (pgate) on Metal3 east to pgate_low's drain.
    dg = dummy.gate("N", bar=True)
    dgx = (dummy.fingers[0] + dummy.fingers[1]) / 2
    via(1, 3, dgx, dg[1])
    pgl = Mos("Xpgate_low", o + 19.6, NMOS_Y)
    rect(M3, dgx, dg[1] - 0.15, pgl.strips[0] + 0.15, dg[1] + 0.15)

    # Bottom: bottom_switch's and bottom_early's drains up into the boost plate.
    bsw.extend(1, 7.65)
    bearly.extend(0, 7.65)
    rect(M1, bsw.strips[1] - 0.08, 7.35, bearly.strips[0] + 0.08, 7.65)
    rect(M1, o + 15.3, 7.35, o + 15.6, 8.55)
    via(1, 5, o + 15.45, 8.4)

    # Tracks: Metal1 from the bottom edge under the strap.
    tx, tbx = o + 19.0, o + 22.3
    rect(M1, tx - 0.15, 0, tx + 0.15, NMOS_Y - 0.185)
    rect(M1, tbx - 0.15, 0, tbx + 0.15, NMOS_Y - 0.185)
    label(M1, f"track{k}", tx, 0.25, 0.3, 0.5)
    label(M1, f"track_b{k}", tbx, 0.25, 0.3, 0.5)
    eg = bearly.gate("N")
    rect(V1, eg[0] - 0.095, gy - 0.095, eg[0] + 0.095, gy + 0.095)
    rect(V1, tx - 0.095, gy - 0.095, tx + 0.095, gy + 0.095)
    rect(M2, eg[0] - 0.15, gy - 0.15, tx + 0.15, gy + 0.15)

    # Switch NMOS row: pgate_low [pgate | bottom] bottom_reset [bottom | vss] gate_off [vss | middle] cascode [middle | gate]
    brst = Mos("Xbottom_reset", o + 21.33, NMOS_Y)
    goff = Mos("Xgate_off", o + 23.06, NMOS_Y)
    casc = Mos("Xgate_cascode", o + 24.79, NMOS_Y)
    for dev in (pgl, brst, goff, casc):
        dev.gate("S")
    rect(M1, tx - 0.15, NMOS_Y - 0.495, pgl.fingers[0] + 0.145, NMOS_Y - 0.185)      # track to pgate_low
    rect(M1, brst.fingers[0] - 0.145, NMOS_Y - 0.495, goff.fingers[0] + 0.145, NMOS_Y - 0.185)   # track_b
    cg = casc.fingers[0]                                                           # cascode gate to VDDH
    vx = o + 24.45
    rect(M1, cg - 0.145, VDDH_Y[0] + 0.1, cg + 0.145, NMOS_Y - 0.185)
    rect(M1, vx - 0.155, VDDH_Y[0] + 0.1, cg + 0.145, VDDH_Y[1] - 0.1)
    via(1, 4, vx, sum(VDDH_Y) / 2)
    rect(M2, vx - 0.15, sum(VDDH_Y) / 2, vx + 0.15, 16.15)                       # VDDH riser to the charge PMOS
    link = 13.0
    pgl.extend(1, link + 0.15)
    brst.extend(0, link + 0.15)
    brst.extend(1, 13.7)
    goff.extend(0, 13.7)
    goff.extend(1, link + 0.15)
    casc.extend(0, link + 0.15)
    rect(M1, pgl.strips[1] - 0.08, link - 0.15, brst.strips[0] + 0.08, link + 0.15)      # bottom
    rect(M1, goff.strips[1] - 0.08, link - 0.15, casc.strips[0] + 0.08, link + 0.15)     # middle
    vss_x = o + 26.55
    rect(M1, brst.strips[1] - 0.08, 13.4, vss_x + 0.15, 13.7)                     # vss
    casc.tap(1, 12.3, 1, 3)
    rect(M3, casc.strips[1] - 0.15, 12.15, gate_x + 0.15, 12.45)
    rect(V2, gate_x - 0.095, 12.3 - 0.095, gate_x + 0.095, 12.3 + 0.095)
    # bottom on Metal3 west into the boost plate
    via(1, 3, (pgl.strips[1] + brst.strips[0]) / 2, link)
    rect(M3, o + 16.65, link - 0.15, (pgl.strips[1] + brst.strips[0]) / 2, link + 0.15)
    via(3, 5, o + 16.8, link)
    # pgate: pgate_low's drain strip up to the top switch's gate bar, the dummy's Metal3 line onto it
    pgl.extend(0, 14.4)
    via(1, 3, pgl.strips[0], 12.14)
    # ptap and the VSS riser to the plate
    tie("ptap1", o + 26.13, 9.0)
    rect(M2, vss_x - 0.15, 9.5, vss_x + 0.15, PLATE[0] + 0.3)
    via(1, 2, vss_x, 9.5)
    via(1, 2, vss_x, 13.55)
    via(2, 5, vss_x, PLATE[0] + 0.3)

    # Switch PMOS row in one n-well on top: top_switch [top | gate | top] pgate_high [top | pgate] charge [vddh | top]
    tsw = Mos("Xtop_switch", o + 19.3, PMOS_Y)
    pgh = Mos("Xpgate_high", o + 21.9, PMOS_Y)
    chg = Mos("Xcharge", o + 23.7, PMOS_Y)
    tie("ntap1", o + 25.4, 15.0)
    rect(NWELL, o + 18.68, PMOS_Y - 0.62, o + 27.02, 18.62)
    rect((14, 0), tsw.x - 0.18, PMOS_Y - 0.4, chg.right + 0.18, 18.0)
    tsw.gate("S", bar=True)
    pgh.gate("S")
    chg.gate("S")
    rect(M1, tsw.fingers[0] - 0.145, PMOS_Y - 0.495, o + 21.6, PMOS_Y - 0.185)     # pgate bar
    rect(M1, pgh.fingers[0] - 0.145, PMOS_Y - 0.495, gate_x + 0.15, PMOS_Y - 0.185)  # gate bar
    rect(V1, gate_x - 0.095, PMOS_Y - 0.34 - 0.095, gate_x + 0.095, PMOS_Y - 0.34 + 0.095)
    # pgate to pgate_high's drain
    via(1, 2, o + 21.45, PMOS_Y - 0.34)
    rect(M2, o + 21.3, PMOS_Y - 0.34, o + 21.6, 15.15)
    rect(M2, o + 21.3, 14.85, pgh.strips[1] + 0.15, 15.15)
    pgh.tap(1, 15.0)
    # top_switch drain (gate) on Metal3 to the gate riser
    tsw.tap(1, 16.0, 1, 3)
    rect(M3, tsw.strips[1] - 0.15, 15.85, gate_x + 0.15, 16.15)
    rect(V2, gate_x - 0.095, 16.0 - 0.095, gate_x + 0.095, 16.0 + 0.095)
    # charge source to the VDDH riser
    chg.tap(0, 16.0)
    rect(M2, chg.strips[0] - 0.15, 15.85, vx + 0.15, 16.15)
    # top: the PMOS top strips and the n-well tap on one bar, west to the boost plate's top stack
    ybar = 18.05
    tpx = o + 18.08
    for dev, i in ((tsw, 0), (tsw, 2), (pgh, 0), (chg, 1)):
        dev.extend(i, ybar + 0.15)
    rect(M1, o + 25.48, 15.5, o + 26.32, ybar + 0.15)
    rect(M1, tpx - 0.15, ybar - 0.15, o + 26.32, ybar + 0.15)
    ty = 16.5
    rect(M1, tpx - 0.15, ty, tpx + 0.15, ybar)
    via(1, 5, tpx, ty)
    rect(TV1, tpx - 0.21, ty - 0.21, tpx + 0.21, ty + 0.21)
    rect(M5, tpx - 0.31, ty - 0.31, tpx + 0.31, ty + 0.31)
    rect(TM1, o + 16.6, ty - 0.82, tpx + 0.84, ty + 0.82)

    # Boost capacitor, its MIM's lower left corner at (o + 0.6, BOOST_Y).
    pcell("Xboost", o + 0.6, BOOST_Y)

    # Under-boost ptap for the main switch and dummy, on its own VSS riser.
    tie("ptap1", o + 2.5, 9.0)
    via(1, 2, o + 3.0, 9.5)
    rect(M2, o + 2.85, 9.5, o + 3.15, PLATE[0] + 0.3)
    via(2, 5, o + 3.0, PLATE[0] + 0.3)
    return hx


def rail_strap(x1, x2):
    for m in (M3, M4):
        rect(m, x1, STRAP[0], x2, STRAP[1])
    # Metal2 stays off the main switches' hold strips, which would otherwise couple the rail into the held values.
    box = lambda a, b, c, d: db.Region(db.Box(nm(a), nm(b), nm(c), nm(d)))
    m2 = box(x1, STRAP[0], x2, STRAP[1]) - sum((box(c - 0.6, MAIN_Y - 0.2, c + 0.6, STRAP[1]) for c in cuts), db.Region())
    top.shapes(ly.layer(*M2)).insert(m2)
    # stitch the three layers
    x = x1 + 0.3
    while x < x2 - 0.3:
        for yv in (STRAP[0] + 0.3, STRAP[0] + 1.26, STRAP[1] - 1.26, STRAP[1] - 0.3):
            if box(x - 0.15, yv - 0.15, x + 0.15, yv + 0.15).inside(m2).count():
                rect(V2, x - 0.095, yv - 0.095, x + 0.095, yv + 0.095)
            rect(V3, x - 0.095, yv - 0.095, x + 0.095, yv + 0.095)
        x += 0.96
    label(M2, "rail", CELLS * P / 2, STRAP[0] + 0.3, 0.6, 0.4)


def plate_stack(hx):
    """TopVia1 from a MIM's top plate onto a Metal5 island under the cap row, as a hold node leaves its capacitor."""
    rect(TV1, hx - 0.21, HOLD_STACK[1] - 0.21, hx + 0.21, HOLD_STACK[1] + 0.21)
    rect(M5, hx - 0.31, HOLD_STACK[1] - 0.31, hx + 0.31, HOLD_STACK[1] + 0.31)
    rect(TM1, hx - 0.82, HOLD_STACK[1] - 0.82, hx + 0.82, HOLD_Y + 0.6)


def cap_row():
    """Hold capacitors in columns 0 to 7, VSS-plate dummies in -1 and 8, the rail charge beyond; returns the rail stacks."""
    width = um(SIZES["Xend"][1])
    low = -P + 0.84 - MIM_GAP - width
    high = (CELLS + 1) * P + 0.84
    rect(M5, low - 0.6, PLATE[0], high + width + 0.6, PLATE[1])
    for k in range(-1, CELLS + 1):
        pcell("Xhold", k * P + 0.84, HOLD_Y)

    # Tie the dummies' top plates to the plate under them, so that the outer cells face a still plate as cell 3 does.
    for k in (-1, CELLS):
        hx = k * P + HOLD_STACK[0]
        plate_stack(hx)
        rect(M5, hx - 0.31, HOLD_STACK[1], hx + 0.31, PLATE[0] + 0.1)

    # Rail charge: each top plate down a stack and Metal3 onto the rail strap, which runs out to it. The stacks sit
    # where a hold capacitor's would, counted from the inner edge, so they stay put when the width changes.
    offset = HOLD_STACK[0] - 0.84
    stacks = (low + width - 25.82 + offset, high + offset)
    for x, hx in zip((low, high), stacks):
        pcell("Xend", x, HOLD_Y)
        plate_stack(hx)
        via(3, 5, hx, HOLD_STACK[1])
        rect(M3, hx - 0.5, STRAP[1] - 0.5, hx + 0.5, HOLD_STACK[1] + 0.19)
    label(M5, "vss", -P + 1.0, sum(PLATE) / 2, 0.8, 0.8)
    return stacks


def neighbour_dummies():
    """What a cell's neighbours put within reach of its switch, drawn on VSS beside cells 0 and 7."""
    # West of cell 0: the previous cell's gate riser with its Metal3 feeds, its VSS riser and tie, top bar and track_b
    o = -P
    gate_x, vss_x, gy = o + 27.15, o + 26.55, MAIN_Y + 5.0 + 0.34
    rect(M2, gate_x - 0.15, gy - 0.15, gate_x + 0.15, 16.15)
    for y, x in ((gy, o + 19.5), (12.3, o + 25.62), (16.0, o + 20.13)):
        rect(M3, x, y - 0.15, gate_x + 0.15, y + 0.15)
        rect(V2, gate_x - 0.095, y - 0.095, gate_x + 0.095, y + 0.095)
    rect(V2, vss_x - 0.095, 12.3 - 0.095, vss_x + 0.095, 12.3 + 0.095)
    rect(M1, o + 22.2, PMOS_Y - 0.495, gate_x + 0.15, PMOS_Y - 0.185)
    rect(V1, gate_x - 0.095, PMOS_Y - 0.34 - 0.095, gate_x + 0.095, PMOS_Y - 0.34 + 0.095)
    tie("ptap1", o + 26.13, 9.0)
    rect(M2, vss_x - 0.15, 9.5, vss_x + 0.15, PLATE[0] + 0.3)
    for y in (9.5, 13.55, 18.05):
        via(1, 2, vss_x, y)
    via(2, 5, vss_x, PLATE[0] + 0.3)
    rect(M1, o + 22.23, 13.4, vss_x + 0.15, 13.7)
    rect(M1, o + 17.93, 17.895, vss_x, 18.205)
    rect(M1, o + 25.48, 15.5, o + 26.32, 18.2)
    tbx = o + 22.3
    rect(M1, tbx - 0.15, 0, tbx + 0.15, NMOS_Y - 0.185)
    rect(M1, tbx - 0.15, NMOS_Y - 0.495, o + 26.45, NMOS_Y - 0.185)
    rect(M1, o + 26.15, NMOS_Y - 0.495, o + 26.45, 9.5)

    # East of cell 7: the next cell's boost capacitor, both plates on VSS, with its tie and VSS riser
    o = CELLS * P
    pcell("Xboost", o + 0.6, BOOST_Y)
    tpx, ty = o + 18.08, 16.5
    rect(TV1, tpx - 0.21, ty - 0.21, tpx + 0.21, ty + 0.21)
    rect(M5, o + 17.4, ty - 0.31, tpx + 0.31, ty + 0.31)
    rect(TM1, o + 16.6, ty - 0.82, tpx + 0.84, ty + 0.82)
    rect(M5, o + 10.0, 18.0, o + 14.0, PLATE[0] + 0.1)
    tie("ptap1", o + 2.5, 9.0)
    via(1, 2, o + 3.0, 9.5)
    rect(M2, o + 2.85, 9.5, o + 3.15, PLATE[0] + 0.3)
    via(2, 5, o + 3.0, PLATE[0] + 0.3)


def mux(holds):
    """Nine transmission gates under cells 3 and 4; the hold wires come in from below, the controls from the top edge."""
    sp = 2.8
    mid = CELLS * P / 2
    # west edges: 0 1 2 3 R 4 5 6 7, the reset slot R wider for the bus riser and its shield
    reset_width = 4.4
    slots = [mid - 1.9 - (4 - i) * sp for i in range(4)] + [mid - 1.9] + \
        [mid - 1.9 + reset_width + i * sp for i in range(4)]
    bx = slots[4] + 2.75
    order = [0, 1, 2, 3, "R", 4, 5, 6, 7]
    yp, yn = 40.5, 44.5
    bus_y = 43.2
    for sx, name in zip(slots, order):
        dx = 0.5 if name != "R" else 1.0
        p = Mos("Xsel_p" if name != "R" else "Xreset_p", sx + dx, yp)
        n = Mos("Xsel_n" if name != "R" else "Xreset_n", sx + dx, yn)
        src, sel, sel_b = (f"hold{name}", f"sel{name}", f"sel_b{name}") if name != "R" else ("vrst", "bus_rst", "bus_rst_b")
        hs, bs = p.strips[0], p.strips[1]
        # source column (hold or vrst) and bus column, Metal2 over strip 0 and strip 1
        pv = yp + min(0.75, p.wf / 2)
        p.tap(0, pv)
        n.tap(0, yn + 0.2)
        p.tap(1, pv)
        n.tap(1, yn + 0.2)
        rect(M2, bs - 0.15, pv, bs + 0.15, yn + 0.2)
        via(2, 3, bs, bus_y)
        if name == "R":
            rect(M2, hs - 0.15, pv, hs + 0.15, yn + 0.35)
            rect(M2, sx + 0.3, yn + 0.05, hs + 0.15, yn + 0.35)
            rect(M2, sx + 0.3, yn + 0.05, sx + 0.6, TOP_EDGE)
            label(M2, src, sx + 0.45, TOP_EDGE - 0.25, 0.3, 0.5)
        else:
            rect(M2, hs - 0.15, track_y(name) - 0.15, hs + 0.15, yn + 0.2)
        # NMOS gate north straight to the top edge; PMOS gate south, fed down the slot's west side
        g = n.gate("N")
        via(1, 2, g[0], g[1])
        rect(M2, g[0] - 0.15, g[1], g[0] + 0.15, TOP_EDGE)
        label(M2, sel, g[0], TOP_EDGE - 0.25, 0.3, 0.5)
        g = p.gate("S")
        sbx = sx - 0.2
        via(1, 2, sbx, g[1])
        rect(M1, sbx - 0.155, g[1] - 0.155, g[0], g[1] + 0.155)
        rect(M2, sbx - 0.15, g[1], sbx + 0.15, TOP_EDGE)
        label(M2, sel_b, sbx, TOP_EDGE - 0.25, 0.3, 0.5)
        if name != "R":
            holds[name] = (hs, holds[name])
        # VSS shield on Metal2 between this slot's hold and bus and the next slot's sel_b; the reset slot's runs
        # beside the bus riser to the top edge
        if name != 7:
            shx = sx + 2.0 if name != "R" else (bx + slots[5] - 0.2) / 2
            rect(M2, shx - 0.1, yp - 1.5, shx + 0.1, yn + 0.5 if name != "R" else TOP_EDGE)
            for v, m in ((V2, M3), (V3, M4), (V4, None)):
                rect(v, shx - 0.095, yn - 0.5 - 0.095, shx + 0.095, yn - 0.5 + 0.095)
                if m:
                    rect(m, shx - 0.1, yn - 0.9, shx + 0.1, yn - 0.1)
    rect(M3, slots[0] + 1.3, bus_y - 0.15, slots[-1] + 1.8, bus_y + 0.15)
    via(2, 3, bx, bus_y)
    rect(M2, bx - 0.15, bus_y, bx + 0.15, TOP_EDGE)
    label(M2, "bus", bx, TOP_EDGE - 0.25, 0.3, 0.5)
    # n-well of the PMOS row on VDDH, with its taps at both ends; ptaps at both ends of the NMOS row
    x1, x2 = slots[0] - 2.2, slots[-1] + 4.0
    rect(NWELL, x1 - 0.2, yp - 0.62, x2 + 0.2, yp + 1.5 + 0.62)
    return slots, x1, x2, yp, yn


def mux_ptap(x, yn):
    tie("ptap1", x, yn - 0.25)
    via(1, 5, x + 0.5, yn + 0.25)


def main():
    holds = {}
    for k in range(CELLS):
        holds[k] = switch(k)
    stacks = cap_row()
    rail_strap(stacks[0] - 1.0, stacks[1] + 1.0)
    neighbour_dummies()
    # VDDH line across the array
    rect(M4, -P + 0.3, VDDH_Y[0], (CELLS + 1) * P - 0.3, VDDH_Y[1])
    label(M4, "vddh", -P + 1.0, sum(VDDH_Y) / 2, 0.6, 0.4)
    slots, x1, x2, yp, yn = mux(holds)
    # hold wires: Metal3 from each stack up to its track, along it to its slot, Metal2 up into the mux
    for k, (sx, hx) in holds.items():
        ty = track_y(k)
        rect(M3, hx - 0.15, HOLD_STACK[1], hx + 0.15, ty + 0.15)
        rect(M3, min(hx, sx) - 0.15, ty - 0.15, max(hx, sx) + 0.15, ty + 0.15)
        via(2, 3, sx, ty)
        label(M3, f"hold{k}", hx, ty, 0.3, 0.3)
    # VSS shields between neighbouring hold wires, where both run, each tied up into the plate
    for j in range(3):
        for a, b in ((3 - j, 2 - j), (4 + j, 5 + j)):
            lo, hi = sorted((holds[a][1], holds[b][0]))
            lo, hi = lo + 0.8, hi - 0.8
            ys = (TRACKS[j] + TRACKS[j + 1]) / 2
            rect(M3, lo, ys - 0.1, hi, ys + 0.1)
            for xv in sorted({lo + 0.2, (lo + hi) / 2, hi - 0.2} if hi - lo > 3 else {(lo + hi) / 2}):
                rect(V3, xv - 0.095, ys - 0.095, xv + 0.095, ys + 0.095)
                rect(M4, xv - 0.19, ys - 0.19, xv + 0.19, ys + 0.19)
                rect(V4, xv - 0.095, ys - 0.095, xv + 0.095, ys + 0.095)
    # Mux supplies: VSS from the plate to the ptaps, and VDDH up the west dummy column and under the plate to the
    # n-well taps. A riser between two cells would load only their switches.
    vx = -P / 2
    rect(M4, vx - 0.15, VDDH_Y[0], vx + 0.15, yp - 1.3)
    rect(M4, vx - 0.15, yp - 1.45, x2 - 0.5, yp - 1.15)
    for tx in (x1 + 0.5, x2 - 1.5):
        tie("ntap1", tx, yp + 0.25)
        via(1, 4, tx + 0.5, yp + 0.75)
        rect(M4, tx + 0.31, yp - 1.45, tx + 0.69, yp + 0.75)
    # The mux's substrate ties, one at each end of its NMOS row: the nearest others are 30 um away, under the switches.
    mux_ptap(x1 + 0.5, yn)   # west
    mux_ptap(x2 - 1.5, yn)   # east
    # thick gate oxide over every device
    rect(TGO, 0.0, 0.6, CELLS * P, 19.3)
    rect(TGO, x1 - 1.0, yp - 1.2, x2 + 1.0, yn + 1.5)
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    ly.write(OUT)
    box = top.dbbox()
    print(f"wrote {OUT}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2; pitch {P} um")


main()
