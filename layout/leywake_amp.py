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

# devices, the pair and its dummies split into units
PAIR = {"w": "20u", "l": "4u", "ng": 2}
PAIR_DUMMY = {"w": "10u", "l": "4u", "ng": 1}
MIRROR = {"w": "4u", "l": "16u", "ng": 1}
STAGE = {"w": "20u", "l": "16u", "ng": 4}
SINK = {"w": "12u", "l": "2u", "ng": 6}
TAIL = {"w": "4u", "l": "2u", "ng": 2}
DIODE = {"w": "2u", "l": "2u", "ng": 1}
COPY = {"w": "2u", "l": "4u", "ng": 1}
COPY_SWITCH = {"w": "2u", "l": "1u", "ng": 1}
NB_OFF = {"w": "0.5u", "l": "1u", "ng": 1}
VBG_OFF = {"w": "2u", "l": "1u", "ng": 1}
O1_OFF = {"w": "0.5u", "l": "1u", "ng": 1}
DEGENERATION = {"w": "1u", "l": "72u", "b": 0}
ZERO = {"w": "0.5u", "l": "26u", "b": 0}
MILLER = {"w": "48u", "l": "48u"}

# degeneration bars from the top as (left, right) nets: 1a 2a 2b 1b 1c 2c 2d 1d between dummies
BARS = [("AVSS", "AVSS"), ("s1a", "s1"), ("s2a", "s2"), ("s2a", "s2b"), ("s1a", "s1b"),
        ("s1c", "s1b"), ("s2c", "s2b"), ("s2c", "tail"), ("s1c", "tail"), ("AVSS", "AVSS")]
BAR_PITCH = 2.0
ZERO_BARS = 5
ZERO_PITCH = 2.0

# floor plan
WIDTH = 145.2
PAIR_Y = 27.6
RING_RIGHT = 55.6
STAGE_Y = 47.2
MIRROR_Y = 54.3
BIAS_Y = 2.8
ZERO_X, ZERO_Y = 85.0, 36.0
MILLER_X, MILLER_Y = 96.6, 14.0

# wiring
WIRE = 0.4
PAD = 0.4
TRACK = {"s1": 78.0, "s2": 79.0, "o1": 80.0, "d2": 81.0, "nb": 82.0, "enb": 83.0}


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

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

    The gates are joined by a contacted poly bar on one side and the strips leave on
    the other. flip mirrors the device about a horizontal line, so that the bar is below.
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
        return left + 0.09, right - 0.09, y

    def lead(self, index, y, via=True):
        """Run a strip out to height y on Metal1, ending in a Via1 pad unless via is False."""
        x = self.x(index)
        self.drawing.metal(M1, x - 0.08, self.edge(self.out), x + 0.08, y)
        if via:
            self.drawing.via(x, y, M1, M2)
        return x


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
    return heads


def pair(d):
    """Input pair in ABBA units of two fingers with a dummy finger at each end."""
    units = [("D", PAIR_DUMMY), ("A", PAIR), ("B", PAIR), ("B", PAIR), ("A", PAIR), ("D", PAIR_DUMMY)]
    buses = {"o1": PAIR_Y - 1.0, "d2": PAIR_Y - 1.9, "s1": PAIR_Y - 2.8, "s2": PAIR_Y - 3.7}
    gate_buses = {"A": PAIR_Y + 11.5, "B": PAIR_Y + 12.4}
    nets = {"A": ("s1", "o1"), "B": ("s2", "d2")}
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
        d.hwire(M2, first, TRACK[net], y)
        d.via(TRACK[net], y, M2, M3)
    last = devices[-2][1].x(-1)
    for kind, y in gate_buses.items():
        d.hwire(M2, devices[1][1].x(1), last, y)
    d.label("n1", M2, devices[1][1].x(1), gate_buses["A"])
    d.label("n2", M2, devices[1][1].x(1), gate_buses["B"])
    return buses


def substrate_ties(d):
    """Ptap strips under everything, round the resistor bars and round the pair."""
    d.tie("ptap1", 0.0, 0.0, WIDTH, 1.0, reach=0.0)
    d.tie("ptap1", 0.0, 1.4, 1.0, 40.6)
    d.tie("ptap1", 1.4, 22.0, 77.0, 23.0)
    d.tie("ptap1", RING_RIGHT, 23.4, RING_RIGHT + 1.0, 40.6)
    d.tie("ptap1", 0.0, 41.0, RING_RIGHT + 1.0, 42.0, reach=0.0)
    d.label("AVSS", M1, 40.0, 0.5)


def output_stage(d):
    """M5 and the PMOS mirror in one n-well between two ntap strips, with the bias copy at the end."""
    d.box(NWELL, 0.0, 43.5, 78.0, 62.5)
    d.tie("ntap1", 1.0, 44.2, 77.0, 45.2)
    d.tie("ntap1", 1.0, 60.8, 77.0, 61.8)
    supply_low, supply_high = 44.7, 61.3
    d.label("AVDD", M1, 40.0, supply_high)

    # M5 below, strips down, gates joined under the o1 line
    stage = Mos(d, "pmosHV", STAGE, 2.0, STAGE_Y)
    vbg = STAGE_Y - 0.9
    for index in (0, 2, 4):
        stage.lead(index, supply_low, via=False)
    for index in (1, 3):
        stage.lead(index, vbg)
    left, right, gate = stage.strap()
    d.hwire(M2, 0.5, right, gate)
    for x in range(int(left) + 1, int(right), 4):
        d.via(x, gate, M1, M2)
    d.hwire(M2, stage.x(1), 68.4, vbg)
    d.via(68.4, vbg, M2, M4)
    d.hwire(M4, 68.4, MILLER_X + 0.4, vbg)
    d.via(MILLER_X + 0.4, vbg, M4, M5)
    d.label("vbg", M2, 30.0, vbg)

    # Mirror above, flipped, dummies at both ends
    mirror = []
    x = 2.0
    for kind in ("D", "3", "4", "D"):
        device = Mos(d, "pmosHV", MIRROR, x, MIRROR_Y, flip=True)
        mirror.append(device)
        x = device.active.right + 1.0
    top_o1, top_d2 = MIRROR_Y + 4.8, MIRROR_Y + 5.7
    straps = [device.strap() for device in mirror]
    mirror_gate = straps[0][2]
    for device in mirror:
        device.lead(0, supply_high, via=False)
    for device in (mirror[0], mirror[-1]):
        device.lead(1, supply_high, via=False)
    mirror[1].lead(1, top_o1)
    mirror[2].lead(1, top_d2)

    # Tie the dummies' gates round the outside to the supply
    d.metal(M1, 1.1, supply_low, 1.4, supply_high)
    d.metal(M1, 1.1, mirror_gate - 0.15, straps[0][0] + 0.1, mirror_gate + 0.15)
    d.metal(M1, straps[-1][1] - 0.1, mirror_gate - 0.15, 72.5, mirror_gate + 0.15)
    d.metal(M1, 72.2, mirror_gate - 0.15, 72.5, supply_high)

    # Join the mirror gates to d2 and o1 to the stage gate, both by a jog at the left
    d2_left = mirror[1].gates[0].left
    d2_right = mirror[2].gates[-1].right
    d.hwire(M2, 1.5, d2_right, mirror_gate)
    for x in list(range(int(d2_left) + 1, int(mirror[1].active.right), 4)) + \
            list(range(int(mirror[2].active.left) + 1, int(d2_right), 4)):
        d.via(x, mirror_gate, M1, M2)
    d.hwire(M2, 0.5, TRACK["o1"], top_o1)
    d.hwire(M2, 1.5, TRACK["d2"], top_d2)
    for x, low, high in ((0.5, gate, top_o1), (1.5, mirror_gate, top_d2)):
        d.via(x, low, M2, M3)
        d.via(x, high, M2, M3)
        d.vwire(M3, x, low, high)
    d.via(TRACK["o1"], top_o1, M2, M3)
    d.via(TRACK["d2"], top_d2, M2, M3)
    d.label("o1", M2, 40.0, top_o1)

    # Switch o1 to the supply while en is low
    off = Mos(d, "pmosHV", O1_OFF, 74.0, MIRROR_Y, flip=True)
    off.lead(0, supply_high, via=False)
    off.lead(1, top_o1)
    left, right, y = off.strap()
    d.via((left + right) / 2, y, M1, M2)
    d.label("en", M2, (left + right) / 2, y)

    # Copy pb into the NMOS diode through the enable switch
    copy = Mos(d, "pmosHV", COPY, 69.0, STAGE_Y)
    switch = Mos(d, "pmosHV", COPY_SWITCH, 74.68, STAGE_Y)
    copy.lead(0, supply_low, via=False)
    copy.lead(1, STAGE_Y - 0.45, via=False)
    switch.lead(0, STAGE_Y - 0.45, via=False)
    d.metal(M1, copy.x(1) - 0.08, STAGE_Y - 0.6, switch.x(0) + 0.08, STAGE_Y - 0.3)
    switch.lead(1, vbg)
    d.hwire(M2, switch.x(1), TRACK["nb"], vbg)
    d.via(TRACK["nb"], vbg, M2, M3)
    left, right, y = copy.strap()
    d.via((left + right) / 2, y, M1, M2)
    d.label("pb", M2, (left + right) / 2, y)
    left, right, y = switch.strap()
    d.via((left + right) / 2, y, M1, M2)
    d.hwire(M2, (left + right) / 2, TRACK["enb"], y)
    d.via(TRACK["enb"], y, M2, M3)
    d.label("enb", M2, (left + right) / 2, y)

    # Cover the devices with one thick-oxide region
    d.box(THICK_OXIDE, 1.38, STAGE_Y - 0.62, switch.active.right + 0.62, MIRROR_Y + 4.62)
    return {"o1": (gate, top_o1), "d2": top_d2, "nb": vbg, "enb": y}


def bias(d):
    """NMOS diode, tail, sink and power-down switches in one row above the bottom strip."""
    devices = {}
    x = 86.0
    for name, params in (("tail", TAIL), ("diode", DIODE), ("nb_off", NB_OFF), ("sink", SINK), ("vbg_off", VBG_OFF)):
        devices[name] = Mos(d, "nmosHV", params, x, BIAS_Y)
        x = devices[name].active.right + 1.0
    drains = BIAS_Y - 0.8
    for device in devices.values():
        for index in range(0, len(device.strips), 2):
            device.lead(index, 0.5, via=False)
        for index in range(1, len(device.strips), 2):
            device.lead(index, drains)
    straps = {name: device.strap() for name, device in devices.items()}

    # Drains: tail from the resistor bars, nb, vbg
    tail = devices["tail"]
    d.hwire(M2, 77.0, tail.x(1), drains)
    d.hwire(M2, devices["diode"].x(1), devices["nb_off"].x(1), drains)
    d.hwire(M2, devices["sink"].x(1), devices["vbg_off"].x(1), drains)

    # Gates: nb on one line, enb on another above it
    nb_gate = straps["tail"][2]
    d.hwire(M2, TRACK["nb"], straps["sink"][1], nb_gate)
    d.via(TRACK["nb"], nb_gate, M2, M3)
    for name in ("tail", "diode", "sink"):
        left, right, y = straps[name]
        for point in [left + 0.3] + list(range(int(left) + 2, int(right) - 1, 3)):
            d.via(point, y, M1, M2)
    enb = nb_gate + 1.1
    d.hwire(M2, TRACK["enb"], (straps["vbg_off"][0] + straps["vbg_off"][1]) / 2, enb)
    d.via(TRACK["enb"], enb, M2, M3)
    for name in ("nb_off", "vbg_off"):
        left, right, y = straps[name]
        middle = (left + right) / 2
        d.metal(M1, middle - 0.15, y, middle + 0.15, enb)
        d.via(middle, enb, M1, M2)

    # Close the diode with a jog between its drain and gate lines
    jog = (devices["diode"].x(1) + devices["nb_off"].active.left) / 2 + 0.2
    d.via(jog, drains, M2, M3)
    d.via(jog, nb_gate, M2, M3)
    d.vwire(M3, jog, drains, nb_gate)

    # Lift vbg to the Miller capacitor's bottom plate
    riser = devices["sink"].x(3)
    d.via(riser, drains, M2, M3)
    d.vwire(M3, riser, drains, MILLER_Y + 0.2)
    d.via(riser, MILLER_Y + 0.2, M3, M5)

    d.box(THICK_OXIDE, 86.0 - 0.62, BIAS_Y - 0.62, x - 1.0 + 0.62, BIAS_Y + 2.62)
    return nb_gate, enb


def compensation(d):
    """Miller capacitor and its zero resistor as five bars in series."""
    d.pcell("cmim", MILLER, db.DCplxTrans(1, 0, False, MILLER_X, MILLER_Y))
    bottoms, tops = [], []
    for k in range(ZERO_BARS):
        trans = db.DCplxTrans(1, 0, False, ZERO_X + k * ZERO_PITCH, ZERO_Y)
        child = d.pcell("rppd", ZERO, trans)
        ends = d.shapes(child, METALS[M1], trans)
        ends.sort(key=lambda box: box.bottom)
        bottoms.append(ends[0].center())
        tops.append(ends[-1].center())
    for k in range(ZERO_BARS - 1):
        a, b = (tops[k], tops[k + 1]) if k % 2 == 0 else (bottoms[k], bottoms[k + 1])
        d.metal(M1, a.x, a.y - 0.15, b.x, a.y + 0.15)

    # o1 at the first bar's foot, oz to the top plate on TopMetal1
    foot = bottoms[0]
    d.via(foot.x, foot.y, M1, M2)
    d.hwire(M2, TRACK["o1"], foot.x, foot.y)
    d.via(TRACK["o1"], foot.y, M2, M3)
    head = tops[-1]
    d.via(head.x, head.y, M1, TM1)
    d.metal(TM1, head.x, head.y - 0.82, MILLER_X + 3.0, head.y + 0.82)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leywake_amp")
    d = Drawing(layout, top)

    print("leywake_amp: substrate ties")
    substrate_ties(d)
    print("leywake_amp: degeneration resistors")
    heads = degeneration(d)
    print("leywake_amp: input pair")
    buses = pair(d)
    print("leywake_amp: output stage and mirror")
    upper = output_stage(d)
    print("leywake_amp: bias row")
    nb_gate, enb = bias(d)
    print("leywake_amp: compensation")
    compensation(d)

    # Degeneration heads to the pair's source lines
    for net, row in (("s1", 1), ("s2", 2)):
        head = heads[row][1]
        d.via(head.x, head.y, M1, M2)
        d.hwire(M2, head.x, TRACK[net], head.y)
        d.via(TRACK[net], head.y, M2, M3)
        d.vwire(M3, TRACK[net], head.y, buses[net])

    # Tail from the last bars to the tail device
    head = heads[8][1]
    d.via(head.x, head.y, M1, M2)
    d.hwire(M2, head.x, 77.0, head.y)
    d.vwire(M2, 77.0, head.y, BIAS_Y - 0.8)

    # Vertical tracks between the blocks
    d.vwire(M3, TRACK["o1"], buses["o1"], upper["o1"][1])
    d.vwire(M3, TRACK["d2"], buses["d2"], upper["d2"])
    d.vwire(M3, TRACK["nb"], nb_gate, upper["nb"])
    d.vwire(M3, TRACK["enb"], enb, upper["enb"])

    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            cell.delete()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"leywake_amp: {box.width():.1f} x {box.height():.1f} um written to {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/leywake_amp.gds")
