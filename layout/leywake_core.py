# Leywake Brokaw core layout

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PYCELLS = os.path.join(KIT, "libs.tech/klayout/python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

FIXED_CELLS = os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# layers
ACTIV, PSD, CONT, POLY = (1, 0), (14, 0), (6, 0), (5, 0)
M1, VIA1, M2, VIA2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, M4, VIA4, M5, TOP_VIA1, TM1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
M3_LABEL = (30, 25)

# npn13G2 array: Q1 (1), Q2 (2) and dummies (D), rows from the bottom
NPN_MAP = """
DDDDDDDDDDDDDDDD
DD222222221222DD
DD222122222222DD
DD222221222212DD
DD212222122222DD
DD222222221222DD
DD222122222222DD
DDDDDDDDDDDDDDDD
"""
NPN_PITCH = (6.3, 6.71)        # Activ rings of neighbours merge into one tie
NPN_RING = (-3.15, -3.13, 3.15, 3.58)
# A dummy is a diode on dd, its emitter tied to the ring beside it.
NPN_NETS = {"1": ("c1", "vb", "e"), "2": ("c2", "vb", "e2"), "D": ("dd", "dd", None)}
COLUMN_NETS = ["e", "c1", "vb", "c2", "e2", "dd"]
COLUMN_SLOTS = [-4.6, -3.8, -3.0, -2.2, -1.4, -0.45]   # M3 lines of each column, from its centre

# rppd units
UNIT = {"w": "0.5u", "l": "24u", "b": 0}
UNIT_LENGTH = 24.0
UNIT_PITCH = 1.4
END_DUMMIES = 2

# c1's balance capacitor, beside the array's top right corner
BALANCE = {"w": "9u", "l": "9u"}
BALANCE_GAP = 4.0

# MOS
CASCODE = {"w": "2u", "l": "1u", "ng": 1}
SWITCH = {"w": "60u", "l": "0.5u", "ng": 6}

# wiring
TRACK_PITCH = 0.6
WIRE = 0.3
LINE = 0.38
SPINE_PITCH = 0.9
SPINE_NETS = ["AVSS", "AVDD", "vbg", "vb", "e", "e2", "c1", "c2", "n1", "n2", "g",
              "t3", "t2", "t1", "t0", "short3", "short2", "short1", "short0", "dd"]
PORTS = ["AVDD", "AVSS", "vbg", "g", "n1", "n2", "short0", "short1", "short2", "short3", "dd"]
PROBES = ["c1", "c2", "e", "e2", "vb"]
GUARD = 0.6


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def pcell_cmim(self, x, y):
        child = self.layout.create_cell("cmim", "SG13_dev", BALANCE)
        self.place(child, x, y)

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    def label(self, text, layer, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, x, y))

    def hwire(self, layer, x1, x2, y, width=WIRE):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def stack(self, x, y):
        """M1 to M3 at one point, with pads large enough for the minimum areas."""
        self.box(M1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.via1(x, y)
        self.box(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.via2(x, y)
        self.box(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def tower(self, x, y, metals):
        """Cuts and pads through the listed metals, lowest first."""
        pads = {M1: 0.4, M2: 0.4, M3: 0.4, M4: 0.4, M5: 0.62, TM1: 1.64}
        cuts = {(M1, M2): (VIA1, 0.19), (M2, M3): (VIA2, 0.19), (M3, M4): (VIA3, 0.19),
                (M4, M5): (VIA4, 0.19), (M5, TM1): (TOP_VIA1, 0.42)}
        for metal in metals:
            self.box(metal, x - pads[metal] / 2, y - pads[metal] / 2, x + pads[metal] / 2, y + pads[metal] / 2)
        for low, high in zip(metals, metals[1:]):
            cut, size = cuts[(low, high)]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, x1, y1, x2, y2, pitch=0.9):
        """A row or column of contacts along a box's centre line."""
        if x2 - x1 >= y2 - y1:
            count = int((x2 - x1 - 0.3) / pitch) + 1
            start = (x1 + x2) / 2 - (count - 1) * pitch / 2
            points = [(start + i * pitch, (y1 + y2) / 2) for i in range(count)]
        else:
            count = int((y2 - y1 - 0.3) / pitch) + 1
            start = (y1 + y2) / 2 - (count - 1) * pitch / 2
            points = [((x1 + x2) / 2, start + i * pitch) for i in range(count)]
        for x, y in points:
            self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


class Spine:
    """Vertical M3 lines at the left, one a net, which every block feeds with M2."""

    def __init__(self, drawing, x0):
        self.drawing = drawing
        self.x = {net: x0 + i * SPINE_PITCH for i, net in enumerate(SPINE_NETS)}
        self.ends = {net: [] for net in SPINE_NETS}

    def feed(self, net, x, y):
        """An M2 feeder from x to the net's line at height y."""
        self.drawing.hwire(M2, self.x[net] - 0.2, x, y)
        self.drawing.via2(self.x[net], y)
        self.ends[net].append(y)

    def draw(self):
        for net, ends in self.ends.items():
            if ends:
                self.drawing.vwire(M3, self.x[net], min(ends) - 0.2, max(ends) + 0.2, LINE)


def kit_npn(layout):
    """The kit's fixed npn13G2, which the DRC deck accepts."""
    source = db.Layout()
    source.read(FIXED_CELLS)
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(source.cell("npn13G2"))
    return npn


def dummy(drawing, x, y, ring):
    """Collector and base of a dummy to the dd line, emitter to the ring's M1 on its left."""
    dd = x + COLUMN_SLOTS[COLUMN_NETS.index("dd")]
    drawing.via1(x - 0.78, y + 1.14)
    drawing.box(M2, x - 0.93, y + 1.03, dd + 0.2, y + 1.26)
    drawing.via2(dd, y + 1.14)
    drawing.via1(x - 0.73, y - 1.135)
    drawing.box(M2, x - 0.93, y - 1.25, dd + 0.2, y - 1.02)
    drawing.via2(dd, y - 1.135)
    drawing.box(M2, ring - 0.2, y - 0.15, x - 0.9, y + 0.15)
    drawing.via1(ring, y)


def npn_array(drawing, spine, x0, y0):
    """128 npn13G2 with contacted rings, column lines and buses.

    Returns the top bus, the ring grid, the last column's centre and the c1 bus."""
    rows = [line for line in NPN_MAP.split() if line][::-1]
    npn = kit_npn(drawing.layout)
    pitch_x, pitch_y = NPN_PITCH
    columns = len(rows[0])
    centre = lambda i, j: (x0 + j * pitch_x, y0 + i * pitch_y)

    # Place the devices and bring each pin to its column line
    for i, row in enumerate(rows):
        for j, kind in enumerate(row):
            x, y = centre(i, j)
            drawing.place(npn, x, y)
            if kind == "D":
                dummy(drawing, x, y, x0 + NPN_RING[0] + j * pitch_x + (0.25 if j == 0 else 0.0))
                continue
            collector, base, emitter = (COLUMN_SLOTS[COLUMN_NETS.index(net)] + x for net in NPN_NETS[kind])
            drawing.via1(x - 0.78, y + 1.14)
            drawing.box(M2, collector - 0.2, y + 1.03, x - 0.63, y + 1.26)
            drawing.via2(collector, y + 1.14)
            drawing.via1(x - 0.73, y - 1.135)
            drawing.box(M2, base - 0.2, y - 1.25, x - 0.58, y - 1.02)
            drawing.via2(base, y - 1.135)
            drawing.box(M2, emitter - 0.2, y - 0.15, x - 0.9, y + 0.15)
            drawing.via2(emitter, y)

    # Contact the merged rings as the array's substrate ties
    left, bottom, right, top = NPN_RING
    x_edges = [x0 + left + j * pitch_x for j in range(columns + 1)]
    y_edges = [y0 + bottom + i * pitch_y for i in range(len(rows) + 1)]
    x_edges[0] += 0.25
    x_edges[-1] -= 0.25
    y_edges[0] += 0.25
    y_edges[-1] -= 0.25
    for x in x_edges:
        drawing.vwire(M1, x, y_edges[0] - 0.2, y_edges[-1] + 0.2, 0.4)
        for y1, y2 in zip(y_edges, y_edges[1:]):
            drawing.contacts(x - 0.08, y1 + 0.5, x + 0.08, y2 - 0.5)
    for y in y_edges:
        drawing.hwire(M1, x_edges[0] - 0.2, x_edges[-1] + 0.2, y, 0.4)
        for x1, x2 in zip(x_edges, x_edges[1:]):
            drawing.contacts(x1 + 0.5, y - 0.08, x2 - 0.5, y + 0.08)

    # Run the column lines to buses below (base and emitters) and above (collectors)
    below = {net: y_edges[0] - 1.2 - k * TRACK_PITCH for k, net in enumerate(["vb", "e", "e2"])}
    above = {net: y_edges[-1] + 1.2 + k * TRACK_PITCH for k, net in enumerate(["c1", "c2", "dd"])}
    low, high = y0 - pitch_y / 2, y0 + (len(rows) - 0.5) * pitch_y
    for j in range(columns):
        for net, slot in zip(COLUMN_NETS, COLUMN_SLOTS):
            x = x0 + j * pitch_x + slot
            end = below.get(net, above.get(net))
            drawing.vwire(M3, x, min(low, end - 0.2), max(high, end + 0.2), LINE)
            drawing.via2(x, end)
    last = x0 + (columns - 1) * pitch_x
    for net, y in {**below, **above}.items():
        spine.feed(net, last, y)

    return max(above.values()), x_edges, y_edges, last, above["c1"]


def balance_cap(drawing, last, x, c1_bus):
    """The MIM on c1: its bottom plate fed from the end of the c1 bus, its top plate left for AVSS."""
    drawing.pcell_cmim(x, c1_bus - 0.2)
    drawing.hwire(M2, last, x + 1.0, c1_bus)
    drawing.tower(x + 1.0, c1_bus, [M2, M3, M4, M5])


def chain(name, nodes, parallel=1):
    """Units of one resistor in series, each stage `parallel` units wide."""
    return [(name, a, b) for a, b in zip(nodes, nodes[1:]) for _ in range(parallel)]


def resistors():
    """Every rppd unit as (group, node, node), in the schematic's order."""
    serial = lambda stem, count: [f"{stem}_{k}" for k in range(1, count + 1)]
    units = chain("RL1", ["AVDD", *serial("l1", 31), "n1"])
    units += chain("RL2", ["AVDD", *serial("l2", 31), "n2"])
    units += chain("R1", ["e2", "r1a"]) + chain("R1", ["r1a", "r1b"], 2) + chain("R1", ["r1b", "e"], 4)
    units += chain("R2", ["e", *serial("r2", 4), "r2_p0"])
    for k, width in enumerate([2, 4, 8, 16]):
        units += chain("R2", [f"r2_p{k}", f"r2_p{k + 1}" if k < 3 else "t3"], width)
    for k, width in zip([3, 2, 1, 0], [2, 4, 8, 16]):
        units += chain(f"T{k}", [f"t{k}", f"t{k - 1}" if k else "AVSS"], width)
    units += chain("Ra", ["vbg", *serial("ra", 3), "ra_p0"]) + chain("Ra", ["ra_p0", "vb"], 4)
    units += chain("Rb", ["vb", *serial("rb", 27), "AVSS"])
    return units


def centroid_order(units):
    """A row symmetric about its centre: each group spread evenly over the left half and mirrored.

    R1 and R2 have odd counts, so one unit of each takes one of the two middle places.
    """
    groups = {}
    for unit in units:
        groups.setdefault(unit[0], []).append(unit)
    half = len(units) // 2
    slots = []
    for name, members in groups.items():
        count = len(members) // 2
        slots += [((k + 0.5) * (half - 1) / count, name) for k in range(count)]
    left = [name for _, name in sorted(slots)]
    odd = [name for name, members in groups.items() if len(members) % 2]
    order = left + odd + left[::-1]
    assert len(order) == len(units), "odd groups must come in a pair"
    pools = {name: list(members) for name, members in groups.items()}
    return [pools[name].pop(0) for name in order]


def sides(units):
    """Top (0) or bottom (1) channel of every inner node, so that each unit spans both."""
    outer = set(SPINE_NETS)
    side = {}
    for _, a, b in units:
        for first, second in ((a, b), (b, a)):
            if first not in outer and first not in side:
                side[first] = 1 - side[second] if second in side else 0
    assert all(side[a] != side[b] for _, a, b in units if a in side and b in side), "inner nodes clash"
    return side


def resistor_array(drawing, spine, x0, y0):
    """One row of rppd units with tracks above and below. Returns the top edge."""
    row = centroid_order(resistors())
    row = [("dummy", "AVSS", "AVSS")] * END_DUMMIES + row + [("dummy", "AVSS", "AVSS")] * END_DUMMIES
    side = sides(resistors())
    unit = drawing.layout.create_cell("rppd", "SG13_dev", UNIT)

    # Give each end the channel of its inner node; an outer net takes the other one
    ends = [[], []]
    for k, (_, a, b) in enumerate(row):
        x = x0 + k * UNIT_PITCH
        drawing.place(unit, x, y0)
        top, bottom = (a, b) if side.get(a, 1 - side.get(b, 1)) == 0 else (b, a)
        ends[0].append((top, x + 0.25))
        ends[1].append((bottom, x + 0.25))

    # Share tracks between nets in turn of their left ends
    reach = []
    for channel, found in enumerate(ends):
        spans = {}
        for net, x in found:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            if net in spine.x:
                spans[net] = (spine.x[net], spans[net][1])
        tracks, level = [], {}
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
            free = next((k for k, right in enumerate(tracks) if right < low - 1.0), None)
            if free is None:
                tracks.append(high)
                free = len(tracks) - 1
            tracks[free] = high
            level[net] = free
        pad, step = (UNIT_LENGTH + 0.43, 1) if channel == 0 else (-0.43, -1)
        height = lambda net: y0 + pad + step * (0.8 + level[net] * TRACK_PITCH)
        for net, x in found:
            drawing.vwire(M1, x, y0 + pad - step * 0.3, height(net) + step * 0.2)
            drawing.via1(x, height(net))
        for net, (low, high) in spans.items():
            if net in spine.x:
                spine.feed(net, high + 0.2, height(net))
            else:
                drawing.hwire(M2, low - 0.2, high + 0.2, height(net))
        reach.append(len(tracks))
    print(f"resistor row: {len(row)} units, {reach[0]} tracks above and {reach[1]} below")
    return y0 + UNIT_LENGTH + 0.43 + 0.8 + (reach[0] - 1) * TRACK_PITCH


def mos(drawing, params, x0, y0, nets, feeders):
    """One nmosHV with its gate contacted above, drain on M2 and source on M1 below."""
    device = drawing.layout.create_cell("nmosHV", "SG13_dev", params)
    drawing.place(device, x0, y0)
    fingers = params["ng"]
    width = float(params["w"].rstrip("u")) / fingers
    drain, gate, source = nets
    strips = [x0 + 0.15 + k * (0.88 if fingers > 1 else 1.38) for k in range(fingers + 1)]
    gates = [(a + b) / 2 for a, b in zip(strips, strips[1:])]
    top = y0 + width

    # Contact every gate on a poly bar above the channel
    drawing.box(POLY, gates[0] - 0.25, top + 0.18, gates[-1] + 0.25, top + 0.6)
    for x in gates:
        drawing.box(CONT, x - 0.08, top + 0.31, x + 0.08, top + 0.47)
    drawing.box(M1, gates[0] - 0.25, top + 0.24, gates[-1] + 0.25, top + 0.54)

    # Join the source strips below, the drain strips on M2
    for x in strips[::2]:
        drawing.vwire(M1, x, y0 - 0.8, y0 + 0.2, 0.16)
    drawing.box(M1, x0 - 0.8, y0 - 0.95, strips[::2][-1] + 0.08, y0 - 0.65)
    middle = y0 + width / 2
    for x in strips[1::2]:
        drawing.box(M1, x - 0.15, middle - 0.15, x + 0.15, middle + 0.15)
        drawing.via1(x, middle)
    drawing.box(M2, strips[1] - 0.2, middle - 0.2, strips[-2 if fingers > 1 else 1] + 0.2, middle + 0.2)

    # Rise to the feeders on M3
    risers = [(drain, strips[len(strips) // 2 if fingers > 1 else 1], middle, False),
              (gate, gates[-1], top + 0.39, True), (source, x0 - 0.6, y0 - 0.8, True)]
    for net, x, y, from_m1 in risers:
        if from_m1:
            drawing.stack(x, y)
        else:
            drawing.via2(x, y)
        drawing.vwire(M3, x, y - 0.2, feeders[net] + 0.2)
        drawing.via2(x, feeders[net])
        drawing.box(M2, x - 0.2, feeders[net] - 0.15, x + 0.2, feeders[net] + 0.15)
    return [x for _, x, _, _ in risers]


def mos_row(drawing, spine, x0, y0, y_feed):
    """Cascodes and trim switches in a row, fed from M2 lines at y_feed and above."""
    devices = [(CASCODE, ("n1", "g", "c1")), (CASCODE, ("n2", "g", "c2")),
               (SWITCH, ("t3", "short3", "t2")), (SWITCH, ("t2", "short2", "t1")),
               (SWITCH, ("t1", "short1", "t0")), (SWITCH, ("t0", "short0", "AVSS"))]
    nets = list(dict.fromkeys(net for _, names in devices for net in names))
    feeders = {net: y_feed + k * TRACK_PITCH for k, net in enumerate(nets)}
    reach = {}
    x = x0
    for params, names in devices:
        for net, riser in zip(names, mos(drawing, params, x, y0, names, feeders)):
            reach[net] = max(reach.get(net, riser), riser)
        x += 9.0
    for net, y in feeders.items():
        spine.feed(net, reach[net] + 0.2, y)

    # Tie the substrate below the row, to the AVSS source of the last switch
    tie(drawing, x0 - 1.5, x - 2.0, y0 - 2.0)
    drawing.vwire(M1, x - 9.0 + 1.47, y0 - 2.0, y0 - 0.8)


def tie(drawing, x1, x2, y):
    """A contacted p+ strip with its centre line at y."""
    drawing.box(ACTIV, x1, y - GUARD / 2, x2, y + GUARD / 2)
    drawing.box(PSD, x1 - 0.2, y - GUARD / 2 - 0.2, x2 + 0.2, y + GUARD / 2 + 0.2)
    drawing.box(M1, x1 + 0.05, y - GUARD / 2 + 0.05, x2 - 0.05, y + GUARD / 2 - 0.05)
    drawing.contacts(x1 + 0.2, y - 0.1, x2 - 0.2, y + 0.1)


def guard_ring(drawing, box):
    """A contacted p+ ring on AVSS around the whole core."""
    left, bottom, right, top = box
    sides = [(left, bottom, right, bottom + GUARD), (left, top - GUARD, right, top),
             (left, bottom + GUARD, left + GUARD, top - GUARD), (right - GUARD, bottom + GUARD, right, top - GUARD)]
    for x1, y1, x2, y2 in sides:
        drawing.box(ACTIV, x1, y1, x2, y2)
        drawing.box(PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        drawing.contacts(x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)
    inner = GUARD - 0.05
    for x1, y1, x2, y2 in [(left, bottom, right, bottom + inner), (left, top - inner, right, top),
                           (left, bottom, left + inner, top), (right - inner, bottom, right, top)]:
        drawing.box(M1, max(x1, left + 0.05), max(y1, bottom + 0.05), min(x2, right - 0.05), min(y2, top - 0.05))


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leywake_core")
    drawing = Drawing(layout, top)
    spine = Spine(drawing, 0.0)
    x0 = spine.x[SPINE_NETS[-1]] + 3.0

    # Draw the blocks from the bottom up
    print("leywake_core: resistor row")
    resistor_top = resistor_array(drawing, spine, x0, 0.0)
    print("leywake_core: npn13G2 array")
    npn_top, x_edges, y_edges, last, c1_bus = npn_array(drawing, spine, x0 + 6.0, resistor_top + 6.0)
    print("leywake_core: balance capacitor on c1")
    cap_x = x_edges[-1] + BALANCE_GAP
    balance_cap(drawing, last, cap_x, c1_bus)
    print("leywake_core: cascodes and trim switches")
    mos_row(drawing, spine, x0 + 4.0, npn_top + 4.0, npn_top + 16.0)
    spine.draw()

    # Close the guard ring round everything and tie it to AVSS
    box = top.dbbox()
    ring = (box.left - 3.0, box.bottom - 3.0, box.right + 3.0, box.top + 3.0)
    guard_ring(drawing, ring)
    drawing.stack(spine.x["AVSS"], ring[1] + GUARD / 2)
    drawing.vwire(M3, spine.x["AVSS"], ring[1] + GUARD / 2, min(spine.ends["AVSS"]), LINE)

    # Tie the balance capacitor's top plate to the guard ring above it
    strap_x = cap_x + 4.5
    drawing.box(TM1, strap_x - 0.82, c1_bus + 4.0, strap_x + 0.82, ring[3] - GUARD / 2)
    drawing.tower(strap_x, ring[3] - GUARD / 2 - 0.5, [M1, M2, M3, M4, M5, TM1])
    drawing.box(M1, strap_x - 0.2, ring[3] - GUARD / 2 - 0.7, strap_x + 0.2, ring[3] - GUARD / 2)

    # Strap the npn13G2 ring grid to the guard ring
    for y in y_edges[::2]:
        drawing.hwire(M1, ring[0] + 0.1, x_edges[0], y, 0.4)

    # Label the ports and the probed nets on the spine
    for net in PORTS + PROBES:
        drawing.label(net, M3_LABEL, spine.x[net], max(spine.ends[net]))

    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            cell.delete()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"leywake_core: {box.width():.1f} x {box.height():.1f} um written to {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/leywake_core.gds")
