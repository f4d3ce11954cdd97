# Leywake error amplifier layout

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PYCELLS = os.path.join(KIT, "libs.tech/klayout/python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# layers
ACTIV, POLY, CONT, NWELL, THICK_OXIDE = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUTS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABELS = {1: (8, 25), 2: (10, 25), 3: (30, 25)}
M1, M2, M3, M4, M5, TM1 = 1, 2, 3, 4, 5, 6

# input pair and its dummies, split into units
PAIR = {"w": "20u", "l": "4u", "ng": 2}
PAIR_DUMMY = {"w": "10u", "l": "4u", "ng": 1}

# PMOS
STAGE = {"w": "20u", "l": "16u", "ng": 4}
LIMIT = {"w": "30u", "l": "2u", "ng": 5}
CASCODE = {"w": "10u", "l": "2u", "ng": 2}
REPLICA = {"w": "2u", "l": "2u", "ng": 1}
COPY = {"w": "4u", "l": "2u", "ng": 1}
COPY_SWITCH = {"w": "2u", "l": "1u", "ng": 1}
EIGHTH = {"w": "2.5u", "l": "16u", "ng": 1}
CLAMP = {"w": "1u", "l": "1u", "ng": 1}
O1_OFF = {"w": "0.5u", "l": "1u", "ng": 1}
PC_OFF = {"w": "0.5u", "l": "1u", "ng": 1}

# NMOS
MIRROR = {"w": "7u", "l": "11u", "ng": 1}
MIRROR_CASCODE = {"w": "10u", "l": "2u", "ng": 1}
TAIL = {"w": "8u", "l": "2u", "ng": 4}
DIODE = {"w": "2u", "l": "2u", "ng": 1}
NB_OFF = {"w": "0.5u", "l": "1u", "ng": 1}
REPLICA_SINK = {"w": "1u", "l": "2u", "ng": 1}
CLAMP_SINK = {"w": "0.4u", "l": "2u", "ng": 1}
SINK = {"w": "12u", "l": "2u", "ng": 6}
VBG_OFF = {"w": "2u", "l": "1u", "ng": 1}

# rppd and the compensation capacitor
# A bent resistor's l is one leg. The legs are sized for the kit's model, which adds
# 2 weff / 1.85 + ps for each bend, so that they simulate as 128, 115 and 577 um.
# Magic's count is 0.4 to 0.7% longer, inside the 1% that LVS allows.
DEGENERATION = {"w": "1u", "l": "72u", "b": 0}
FOLD = {"w": "1u", "l": "63.365u", "b": 1}
FOLD_DUMMY = {"w": "1u", "l": "63.365u", "b": 0}
CASCODE_BIAS = {"w": "0.5u", "l": "57.135u", "b": 1}
DROP = {"w": "0.5u", "l": "57.045u", "b": 9}
COMPENSATION = {"w": "48u", "l": "48u"}

# degeneration bars from the top as (left, right) nets: 1a 2a 2b 1b 1c 2c 2d 1d between dummies
BARS = [("AVSS", "AVSS"), ("s1a", "s1"), ("s2a", "s2"), ("s2a", "s2b"), ("s1a", "s1b"),
        ("s1c", "s1b"), ("s2c", "s2b"), ("s2c", "tail"), ("s1c", "tail"), ("AVSS", "AVSS")]
BAR_PITCH = 2.0

# floor plan
WIDTH = 145.2
PAIR_Y = 27.6
RING_RIGHT = 55.6
WELL_Y, WELL_TOP, WELL_RIGHT = 43.5, 71.0, 77.0
STAGE_Y = 47.6
ROW_Y = 54.4
RESISTOR_HEAD = 72.0
BIAS_X, BIAS_Y = 95.0, 2.8
CAP_X, CAP_Y = 96.6, 10.5
MIRROR_X, MIRROR_GAP = 97.6, 1.4
MIRROR_Y, UNIT_Y, UPPER_Y = 63.6, 66.6, 80.7
TOP = 97.66

# wiring
WIRE = 0.4
PAD = 0.4
TRACK = {"AVDD": 78.0, "s1": 79.0, "s2": 80.0, "f1": 81.0, "f2": 82.0, "fr": 83.0, "d": 84.0, "dl": 85.0,
         "o1": 86.0, "pc": 87.0, "qh": 88.0, "nb": 89.0, "enb": 90.0, "vbg": 91.0, "AVSS": 92.0}
ROW_BUS = {"s5": 61.2, "o1": 61.2, "qh": 62.1, "fr": 63.0, "pc": 63.9, "f1": 64.8, "f2": 65.7,
           "d": 66.6, "nb": 67.5, "enb": 68.4}


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.track_ends = {}

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def metal(self, level, x1, y1, x2, y2):
        self.box(METALS[level], x1, y1, x2, y2)

    def hwire(self, level, x1, x2, y, width=WIRE):
        self.metal(level, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, level, x, y1, y2, width=WIRE):
        self.metal(level, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, x, y, low, high):
        """Cuts and pads from metal `low` up to metal `high` at one point."""
        for level in range(low, high + 1):
            size = 1.64 if level == TM1 else 0.62 if level == M5 and high == TM1 else PAD
            self.metal(level, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for level in range(low, high):
            size = 0.42 if level == M5 else 0.19
            self.box(CUTS[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def to_track(self, net, x, y, level=M2):
        """A line on `level` from x to the net's track, stepping up to Metal3 there."""
        self.hwire(level, x, TRACK[net], y)
        self.via(TRACK[net], y, level, M3)
        self.track_ends.setdefault(net, []).append(y)

    def tracks(self):
        for net, ends in self.track_ends.items():
            self.vwire(M3, TRACK[net], min(ends), max(ends))

    def label(self, text, level, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[level])).insert(db.DText(text, x, y))

    def pcell(self, name, params, trans):
        child = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))
        return child

    def shapes(self, child, layer, trans):
        """Boxes of one layer of a child cell, in this cell's um, left to right."""
        region = db.Region(child.begin_shapes_rec(self.layout.layer(*layer)))
        boxes = [trans * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda box: (box.left, box.bottom))

    def tie(self, name, x1, y1, x2, y2, reach=0.6):
        """An ntap1 or ptap1 filling a box, its Metal1 running `reach` past both ends.

        Pieces of a ring are kept 0.4 um apart, because the contacts of two abutting
        pieces come closer than Cnt.b allows. The Metal1 bridges the gap.
        """
        self.pcell(name, {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, db.DCplxTrans(1, 0, False, x1, y1))
        if x2 - x1 > y2 - y1:
            self.metal(M1, x1 - reach, y1 + 0.08, x2 + reach, y2 - 0.08)
        else:
            self.metal(M1, x1 + 0.08, y1 - reach, x2 - 0.08, y2 + reach)


class Mos:
    """An nmosHV or pmosHV placed by the lower left corner of its Activ.

    The gates are joined by a contacted poly bar on one side, and the strips leave on
    either side. flip mirrors the device about a horizontal line, so that the bar is below.
    """

    def __init__(self, drawing, name, params, x, y, flip=False):
        self.drawing = drawing
        variant = drawing.layout.create_cell(name, "SG13_dev", params)
        active = max(drawing.shapes(variant, ACTIV, db.DCplxTrans()), key=lambda box: box.area())
        if flip:
            trans = db.DCplxTrans(1, 0, True, x - active.left, y + active.top)
        else:
            trans = db.DCplxTrans(1, 0, False, x - active.left, y - active.bottom)
        drawing.cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        self.active = trans * active
        self.out = 1 if flip else -1
        height = self.active.height()
        self.strips = [box for box in drawing.shapes(variant, METALS[M1], trans) if box.height() > height - 0.01]
        self.gates = [box for box in drawing.shapes(variant, POLY, trans) if box.height() > height + 0.01]
        self.bar = None

    def edge(self, side):
        return self.active.top if side > 0 else self.active.bottom

    def x(self, index):
        return self.strips[index].center().x

    def strap(self):
        """Contact every gate on one poly bar. Returns the bar's Metal1 as (left, right, y)."""
        side = -self.out
        base = self.edge(side)
        left, right = self.gates[0].left, self.gates[-1].right
        y = base + side * 0.40
        self.drawing.box(POLY, left, base + side * 0.10, right, base + side * 0.70)
        count = max(1, int((right - left - 0.34) / 0.4) + 1)
        start = (left + right) / 2 - (count - 1) * 0.2
        for k in range(count):
            self.drawing.box(CONT, start + k * 0.4 - 0.08, y - 0.08, start + k * 0.4 + 0.08, y + 0.08)
        self.drawing.metal(M1, left + 0.09, y - 0.15, right - 0.09, y + 0.15)
        self.bar = (left + 0.09, right - 0.09, y)
        return self.bar

    def middle(self):
        return (self.bar[0] + self.bar[1]) / 2

    def lead(self, index, y, via=True):
        """Run a strip on Metal1 to height y out of the nearer edge, ending in a Via1 pad unless via is False."""
        x = self.x(index)
        start = self.active.top if y > self.active.top else self.active.bottom
        self.drawing.metal(M1, x - 0.08, start, x + 0.08, y)
        if via:
            self.drawing.via(x, y, M1, M2)
        return x

    def diode(self, index):
        """Tie a strip to the gate bar on Metal1."""
        left, right, y = self.bar
        x = self.x(index)
        self.drawing.metal(M1, min(x - 0.08, right), y - 0.15, max(x + 0.08, left), y + 0.15)
        self.drawing.metal(M1, x - 0.08, y, x + 0.08, self.edge(-self.out))


def join_bars(d, *devices):
    """Join the gate bars of neighbours in one row on Metal1."""
    y = devices[0].bar[2]
    d.metal(M1, devices[0].bar[0], y - 0.15, devices[-1].bar[1], y + 0.15)


def place_row(d, name, devices, x, y, gap, flip=False):
    """Place devices left to right from x, `gap` apart."""
    placed = []
    for params in devices:
        device = Mos(d, name, params, x, y, flip)
        placed.append(device)
        x = device.active.right + gap
    return placed


def substrate_ties(d):
    """Ptap strips under everything, round the resistor bars and the pair, and over the top."""
    d.tie("ptap1", 0.0, 0.0, WIDTH, 1.0, reach=0.0)
    d.tie("ptap1", 0.0, 1.4, 1.0, 40.6)
    d.tie("ptap1", 1.4, 22.0, 77.0, 23.0)
    d.tie("ptap1", RING_RIGHT, 23.4, RING_RIGHT + 1.0, 40.6)
    d.tie("ptap1", 0.0, 41.0, RING_RIGHT + 1.0, 42.0, reach=0.0)
    d.label("AVSS", M1, 40.0, 0.5)

    # Tie the resistor band to AVSS
    d.tie("ptap1", 1.4, 72.5, 77.0, 73.5)
    d.tie("ptap1", 1.4, 84.86, 77.0, 85.86)
    d.tie("ptap1", 0.0, 73.9, 1.0, 84.46)
    d.tie("ptap1", 0.0, 86.26, 1.0, TOP - 1.4)
    d.tie("ptap1", 0.0, TOP - 1.0, WIDTH, TOP, reach=0.0)
    for y in (73.0, 85.36):
        d.to_track("AVSS", 77.0, y, level=M1)
    d.to_track("AVSS", TRACK["AVSS"], TOP - 0.5, level=M1)
    d.to_track("AVSS", TRACK["AVSS"], 0.5, level=M1)


def degeneration(d):
    """Ten rppd bars, 72 um long, with the chains joined at their heads."""
    heads = []
    for row in range(len(BARS)):
        y = 2.0 + (len(BARS) - 1 - row) * BAR_PITCH
        trans = db.DCplxTrans(1, 90, False, 2.0 + 72.43, y)
        child = d.pcell("rppd", DEGENERATION, trans)
        ends = d.shapes(child, METALS[M1], trans)
        heads.append((ends[0].center(), ends[-1].center()))

    # Join the heads of each inner node, neighbours on Metal1 and others on Metal2
    for side in (0, 1):
        rows = {}
        for row, nets in enumerate(BARS):
            rows.setdefault(nets[side], []).append(row)
        for net, (row_a, *rest) in rows.items():
            if net == "AVSS" or not rest:
                continue
            a, b = heads[row_a][side], heads[rest[0]][side]
            if rest[0] - row_a == 1:
                d.metal(M1, a.x - 0.15, min(a.y, b.y), a.x + 0.15, max(a.y, b.y))
            else:
                d.via(a.x, a.y, M1, M2)
                d.via(b.x, b.y, M1, M2)
                d.vwire(M2, a.x, a.y, b.y)

    # Tie the dummies to the substrate strips above and below
    for side in (0, 1):
        top, bottom = heads[0][side], heads[-1][side]
        d.metal(M1, top.x - 0.15, top.y, top.x + 0.15, 22.5)
        d.metal(M1, bottom.x - 0.15, 0.5, bottom.x + 0.15, bottom.y)

    # Run s1, s2 and the tail out
    for net, row in (("s1", 1), ("s2", 2)):
        head = heads[row][1]
        d.via(head.x, head.y, M1, M2)
        d.to_track(net, head.x, head.y)
    head = heads[8][1]
    d.via(head.x, head.y, M1, M2)
    d.hwire(M2, head.x, 77.0, head.y)
    d.vwire(M2, 77.0, head.y, BIAS_Y - 0.8)


def pair(d):
    """Input pair in ABBA units of two fingers with a dummy finger at each end."""
    units = [("D", PAIR_DUMMY), ("A", PAIR), ("B", PAIR), ("B", PAIR), ("A", PAIR), ("D", PAIR_DUMMY)]
    buses = {"f1": PAIR_Y - 1.0, "f2": PAIR_Y - 1.9, "s1": PAIR_Y - 2.8, "s2": PAIR_Y - 3.7}
    gate_buses = {"A": PAIR_Y + 11.5, "B": PAIR_Y + 12.4}
    nets = {"A": ("s1", "f1"), "B": ("s2", "f2")}
    x = 2.0
    devices = []
    for kind, params in units:
        device = Mos(d, "nmosHV", params, x, PAIR_Y)
        devices.append((kind, device))
        x = device.active.right + 1.4

    # Cover the units with one thick-oxide region, since the PCells' own leave gaps under TGO.e
    first, last = devices[0][1].active, devices[-1][1].active
    d.box(THICK_OXIDE, first.left - 0.27, first.bottom - 0.52, last.right + 0.27, last.top + 0.52)

    for kind, device in devices:
        left, right, y = device.strap()
        if kind == "D":
            # Short the dummy to the ring beside it
            ring = 0.5 if device is devices[0][1] else RING_RIGHT + 0.5
            d.metal(M1, min(ring, left), y - 0.15, max(ring, right), y + 0.15)
            for index in range(len(device.strips)):
                device.lead(index, PAIR_Y - 0.6, via=False)
            d.metal(M1, min(ring, device.x(0)), PAIR_Y - 0.75, max(ring, device.x(-1)), PAIR_Y - 0.45)
            continue
        source, drain = nets[kind]
        middle = device.x(1)
        d.metal(M1, middle - 0.15, y, middle + 0.15, gate_buses[kind])
        d.via(middle, gate_buses[kind], M1, M2)
        device.lead(0, buses[source])
        device.lead(1, buses[drain])
        device.lead(2, buses[source])

    # Run the buses out through the ring to the tracks
    first = devices[1][1].x(0)
    for net, y in buses.items():
        d.to_track(net, first, y)
    last = devices[-2][1].x(-1)
    for kind, y in gate_buses.items():
        d.hwire(M2, devices[1][1].x(1), last, y)
    d.label("n1", M2, devices[1][1].x(1), gate_buses["A"])
    d.label("n2", M2, devices[1][1].x(1), gate_buses["B"])


def well_rows(d):
    """M5 in the lower row of the n-well, the pb copy, limiter, clamp and cascodes flipped above it."""
    d.box(NWELL, 0.0, WELL_Y, WELL_RIGHT, WELL_TOP)
    d.tie("ntap1", 1.0, 44.2, 76.0, 45.2)
    d.tie("ntap1", 1.0, 69.3, 76.0, 70.3)
    for y in (44.7, 69.8):
        d.to_track("AVDD", 76.0, y, level=M1)
    supply = 69.8
    d.label("AVDD", M1, 40.0, supply)

    # Place M5 over the s5 and vbg lines
    s5, vbg = 45.8, 46.7
    stage = Mos(d, "pmosHV", STAGE, 2.0, STAGE_Y)
    for index in (0, 2, 4):
        stage.lead(index, s5)
    for index in (1, 3):
        stage.lead(index, vbg)
    d.hwire(M2, 1.2, stage.x(4), s5)
    d.to_track("vbg", stage.x(1), vbg)
    d.label("vbg", M2, 30.0, vbg)
    left, right, gate = stage.strap()
    d.hwire(M2, left, right, gate)
    for x in range(int(left) + 1, int(right), 4):
        d.via(x, gate, M1, M2)
    d.to_track("o1", right, gate)
    d.label("o1", M2, 30.0, gate)

    # Flip the upper row under its buses
    row = place_row(d, "pmosHV", [COPY_SWITCH, COPY, LIMIT, EIGHTH, CLAMP, CLAMP, O1_OFF, PC_OFF, REPLICA,
                                  CASCODE, CASCODE], 2.0, ROW_Y, 1.5, flip=True)
    switch, copy, limit, eighth, clamp_copy, clamp, off, pc_off, replica, cascode1, cascode2 = row
    for device in row:
        device.strap()
    bus = ROW_BUS

    # Copy pb into nb through the enable switch
    switch.lead(0, bus["nb"])
    d.to_track("nb", switch.x(0), bus["nb"])
    switch.lead(1, 59.0, via=False)
    copy.lead(0, 59.0, via=False)
    d.metal(M1, switch.x(1) - 0.08, 58.85, copy.x(0) + 0.08, 59.15)
    copy.lead(1, supply, via=False)
    d.via(switch.middle(), switch.bar[2], M1, M3)
    d.vwire(M3, switch.middle(), switch.bar[2], bus["enb"])
    d.via(switch.middle(), bus["enb"], M2, M3)
    d.to_track("enb", switch.middle(), bus["enb"])

    # Join the limiter to M5 on s5
    join_bars(d, copy, limit)
    d.label("pb", M1, limit.middle(), limit.bar[2])
    for index in (0, 2, 4):
        limit.lead(index, supply, via=False)
    for index in (1, 3, 5):
        limit.lead(index, bus["s5"])
    eighth.lead(0, bus["s5"])
    d.hwire(M2, 1.2, eighth.x(0), bus["s5"])
    d.via(1.2, s5, M2, M3)
    d.via(1.2, bus["s5"], M2, M3)
    d.vwire(M3, 1.2, s5, bus["s5"])

    # Stack the qm and qh diodes
    eighth.diode(1)
    eighth.lead(1, 57.5, via=False)
    clamp_copy.lead(0, 57.5, via=False)
    d.metal(M1, eighth.x(1) - 0.08, 57.35, clamp_copy.x(0) + 0.08, 57.65)
    clamp_copy.diode(1)
    clamp_copy.lead(1, bus["qh"])
    d.to_track("qh", clamp_copy.x(1), bus["qh"])
    join_bars(d, clamp_copy, clamp)

    # Return the clamp's drain to AVSS over the ntap
    avss = clamp.x(0)
    clamp.lead(0, 56.0, via=False)
    d.via(avss, 56.0, M1, M3)
    d.vwire(M3, avss, 56.0, 73.0)
    d.via(avss, 73.0, M1, M3)

    # Collect o1 on its bus
    clamp.lead(1, bus["o1"])
    off.lead(0, bus["o1"])
    off.lead(1, supply, via=False)
    cascode1.lead(1, bus["o1"])
    d.to_track("o1", clamp.x(1), bus["o1"])
    d.label("en", M1, off.middle(), off.bar[2])

    # Bias the cascodes from the replica
    replica.diode(1)
    replica.lead(0, bus["fr"])
    replica.lead(1, bus["pc"])
    d.to_track("fr", replica.x(0), bus["fr"])
    d.to_track("pc", replica.x(1), bus["pc"])
    join_bars(d, replica, cascode1, cascode2)

    # Pull pc up on en beside the o1 switch
    join_bars(d, off, pc_off)
    pc_off.lead(0, bus["pc"])
    pc_off.lead(1, supply, via=False)
    d.hwire(M2, pc_off.x(0), replica.x(1), bus["pc"])

    # Run the cascodes to f1, f2 and d
    for cascode, net in ((cascode1, "f1"), (cascode2, "f2")):
        for index in (0, 2):
            cascode.lead(index, bus[net])
        d.to_track(net, cascode.x(0), bus[net])
    cascode2.lead(1, bus["d"])
    d.to_track("d", cascode2.x(1), bus["d"])

    # Cover both rows with one thick-oxide region
    right = max(stage.active.right, cascode2.active.right)
    d.box(THICK_OXIDE, 1.38, STAGE_Y - 0.62, right + 0.62, limit.active.top + 0.62)


def resistor_band(d):
    """Folding resistors between dummies, then the cascode bias and folding-drop resistors, heads on the right."""
    heads = {}
    for name, params, y in (("dummy1", FOLD_DUMMY, 74.5), ("rf1", FOLD, 76.5), ("rf2", FOLD, 79.68),
                            ("dummy2", FOLD_DUMMY, 82.86), ("rx", CASCODE_BIAS, 86.86), ("rp", DROP, 89.04)):
        trans = db.DCplxTrans(1, 90, False, RESISTOR_HEAD, y)
        child = d.pcell("rppd", params, trans)
        heads[name] = [box.center() for box in d.shapes(child, METALS[M1], trans)]

    # Tie the dummies to the strips beside them
    for name, strip in (("dummy1", 73.0), ("dummy2", 85.36)):
        for head in heads[name]:
            d.metal(M1, head.x - 0.15, min(head.y, strip), head.x + 0.15, max(head.y, strip))

    # Run the heads to the tracks
    stub = RESISTOR_HEAD + 1.4
    ends = {"rf1": ("AVDD", "f1"), "rf2": ("AVDD", "f2"), "rx": ("d", "dl"), "rp": ("fr", "AVDD")}
    for name, nets in ends.items():
        for head, net in zip(sorted(heads[name], key=lambda point: point.y), nets):
            d.metal(M1, head.x - 0.15, head.y - 0.15, stub, head.y + 0.15)
            d.via(stub, head.y, M1, M2)
            d.to_track(net, stub, head.y)


def bias(d):
    """NMOS diode, tail, sinks and power-down switches in one row above the bottom strip."""
    row = place_row(d, "nmosHV", [TAIL, DIODE, NB_OFF, REPLICA_SINK, CLAMP_SINK, SINK, VBG_OFF],
                    BIAS_X, BIAS_Y, 1.0)
    tail, diode, nb_off, replica_sink, clamp_sink, sink, vbg_off = row
    drains = BIAS_Y - 0.8
    for device in row:
        for index in range(0, len(device.strips), 2):
            device.lead(index, 0.5, via=False)
        for index in range(1, len(device.strips), 2):
            device.lead(index, drains)
        device.strap()

    # Join the tail, nb and vbg drains
    d.hwire(M2, 77.0, tail.x(-2), drains)
    d.hwire(M2, diode.x(1), nb_off.x(1), drains)
    d.hwire(M2, sink.x(1), vbg_off.x(1), drains)

    # Gates: nb on one line, enb on another above it
    nb_gate = tail.bar[2]
    d.to_track("nb", sink.bar[1], nb_gate)
    for device in (tail, diode, sink):
        left, right, y = device.bar
        for point in [left + 0.3] + list(range(int(left) + 2, int(right) - 1, 3)):
            d.via(point, y, M1, M2)
    enb = nb_gate + 1.1
    for device, y in ((replica_sink, nb_gate), (clamp_sink, nb_gate), (nb_off, enb), (vbg_off, enb)):
        middle = device.middle()
        d.metal(M1, middle - 0.15, device.bar[2], middle + 0.15, y)
        d.via(middle, y, M1, M2)
    d.to_track("enb", vbg_off.middle(), enb)
    d.label("enb", M2, vbg_off.middle(), enb)

    # Close the diode with a jog between its drain and gate lines
    jog = (diode.x(1) + nb_off.active.left) / 2 + 0.2
    d.via(jog, drains, M2, M3)
    d.via(jog, nb_gate, M2, M3)
    d.vwire(M3, jog, drains, nb_gate)

    # Lift pc and qh over the gate lines to their tracks
    for device, net, y in ((replica_sink, "pc", enb + 1.1), (clamp_sink, "qh", enb + 2.0)):
        riser = device.x(1)
        d.via(riser, drains, M2, M3)
        d.vwire(M3, riser, drains, y)
        d.via(riser, y, M2, M3)
        d.to_track(net, riser, y)

    # Lift vbg to its track and the compensation capacitor's bottom plate
    riser = sink.x(3)
    d.via(riser, drains, M2, M3)
    d.vwire(M3, riser, drains, CAP_Y + 0.2)
    d.via(riser, CAP_Y + 0.2, M3, M5)
    d.via(riser, enb + 2.9, M2, M3)
    d.to_track("vbg", riser, enb + 2.9)

    d.box(THICK_OXIDE, BIAS_X - 0.62, BIAS_Y - 0.62, vbg_off.active.right + 0.62, BIAS_Y + 2.62)


def mirror(d):
    """NMOS mirror in four units crossed over two rows, its cascodes in a column beside it, over a ptap strip."""
    d.tie("ptap1", 96.0, 61.6, WIDTH - 0.6, 62.6)
    d.to_track("AVSS", 96.0, 62.1, level=M1)

    # Place M3 and M4 as A B over B A behind the cascodes, the upper row flipped
    # Each device has one unit in each row and each column, so both see the same
    # neighbours and the mirror needs no dummies. The lower units are shorter than
    # Mk1 and sit at UNIT_Y, so that their gate bars line up with its own.
    cascode1 = Mos(d, "nmosHV", MIRROR_CASCODE, MIRROR_X, MIRROR_Y)
    a_lower, b_lower = place_row(d, "nmosHV", [MIRROR, MIRROR], cascode1.active.right + MIRROR_GAP, UNIT_Y,
                                 MIRROR_GAP)
    lower = [cascode1, a_lower, b_lower]
    upper = place_row(d, "nmosHV", [MIRROR_CASCODE, MIRROR, MIRROR], MIRROR_X, UPPER_Y, MIRROR_GAP, flip=True)
    cascode2, b_upper, a_upper = upper
    for device in lower + upper:
        device.strap()

    # Lines between the rows' gate bars
    names = ("b2", "b1", "b2 upper", "o1", "d", "dl")
    lines = {name: cascode1.bar[2] + 0.9 * (k + 1) for k, name in enumerate(names)}

    # Tie the outer strips to the ptap strip, the upper row's through the lower row's
    a_lower.lead(0, 62.1, via=False)
    b_lower.lead(1, 62.1, via=False)
    for x in (a_lower.x(0), b_lower.x(1)):
        d.metal(M1, x - 0.08, a_lower.active.top, x + 0.08, a_upper.active.bottom)

    # Join the four gates on dl, crossing the drains on Metal2
    for bottom, top in ((a_lower, b_upper), (b_lower, a_upper)):
        middle = bottom.middle()
        d.metal(M1, middle - 0.15, bottom.bar[2], middle + 0.15, top.bar[2])
        d.via(middle, lines["dl"], M1, M2)
    cascode2.lead(0, lines["dl"])
    d.to_track("dl", b_lower.middle(), lines["dl"])

    # Collect b1 from both M3 units into Mk1's source
    inner_a, inner_b = a_lower.x(1), b_lower.x(0)
    a_lower.lead(1, lines["b1"])
    a_upper.lead(0, lines["b1"])
    cascode1.lead(1, lines["b1"])
    d.hwire(M2, cascode1.x(1), inner_b, lines["b1"])

    # Collect b2 into Mk2's source, stepping over b1 on Metal3 between the inner drains
    step = (inner_a + inner_b) / 2
    b_lower.lead(0, lines["b2"])
    d.hwire(M2, inner_b, step, lines["b2"])
    b_upper.lead(1, lines["b2 upper"])
    cascode2.lead(1, lines["b2 upper"])
    d.hwire(M2, cascode2.x(1), step, lines["b2 upper"])
    for y in (lines["b2"], lines["b2 upper"]):
        d.via(step, y, M2, M3)
    d.vwire(M3, step, lines["b2"], lines["b2 upper"])

    # Bias the cascodes from d and run o1 out
    middle = cascode1.middle()
    d.metal(M1, middle - 0.15, cascode1.bar[2], middle + 0.15, cascode2.bar[2])
    d.via(middle, lines["d"], M1, M2)
    d.to_track("d", middle, lines["d"])
    cascode1.lead(0, lines["o1"])
    d.to_track("o1", cascode1.x(0), lines["o1"])

    d.box(THICK_OXIDE, MIRROR_X - 0.62, MIRROR_Y - 0.62, b_lower.active.right + 0.62, cascode2.active.top + 0.62)
    return inner_a


def compensation(d, b1):
    """Compensation capacitor from b1 on its top plate to vbg on its bottom plate."""
    d.pcell("cmim", COMPENSATION, db.DCplxTrans(1, 0, False, CAP_X, CAP_Y))

    # Take b1 down from the mirror onto the top plate
    landing = CAP_Y + 49.8
    d.metal(M1, b1 - 0.08, MIRROR_Y - 0.5, b1 + 0.08, UNIT_Y)
    d.via(b1, MIRROR_Y - 0.5, M1, M3)
    d.vwire(M3, b1, MIRROR_Y - 0.5, landing)
    d.via(b1, landing, M3, TM1)
    d.metal(TM1, b1 - 0.82, CAP_Y + 46.0, b1 + 0.82, landing)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leywake_amp")
    d = Drawing(layout, top)

    print("leywake_amp: substrate ties")
    substrate_ties(d)
    print("leywake_amp: degeneration resistors")
    degeneration(d)
    print("leywake_amp: input pair")
    pair(d)
    print("leywake_amp: n-well rows")
    well_rows(d)
    print("leywake_amp: resistor band")
    resistor_band(d)
    print("leywake_amp: bias row")
    bias(d)
    print("leywake_amp: cascode mirror")
    b1 = mirror(d)
    print("leywake_amp: compensation")
    compensation(d, b1)
    d.tracks()

    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            cell.delete()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"leywake_amp: {box.width():.1f} x {box.height():.1f} um written to {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/leywake_amp.gds")
