# Leywake start-up layout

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

# transistors left to right as (name, w, l, fingers, drain, gate, source)
NMOS = [
    ("xmln", 0.5, 1, 1, "alive", "doneb", "AVSS"),
    ("xman", 0.5, 1, 1, "done", "doneb", "AVSS"),
    ("xmbn", 0.5, 1, 1, "doneb", "done", "AVSS"),
    ("xmc1", 1, 1, 1, "done", "enb", "AVSS"),
    ("xmc2", 1, 1, 1, "done", "ub", "AVSS"),
    ("xmubn", 0.5, 1, 1, "ub", "u", "AVSS"),
    ("xmuc", 0.5, 1, 1, "u", "enb", "AVSS"),
    ("xms2", 2, 1, 1, "sx", "u", "AVSS"),
    ("xms1", 2, 1, 1, "doneb", "sn", "sx"),
    ("xmkn1", 1, 1, 1, "kickb", "doneb", "kx"),
    ("xmkn2", 1, 1, 1, "kx", "en", "ky"),
    ("xmkn3", 1, 1, 1, "ky", "steady", "AVSS"),
    ("xmrn", 2, 1, 1, "steady", "ramp", "AVSS"),
    ("xmrv", 4, 1, 1, "vbg", "ramp", "AVSS"),
    ("xmq1", 4, 0.5, 1, "vbg", "kick", "q1"),
    ("xmq2", 16, 1, 2, "q1", "q1", "q2"),
    ("xmkq1", 0.5, 1, 1, "q1", "kickb", "AVSS"),
    ("xmq3", 16, 1, 2, "q2", "q2", "AVSS"),
    ("xmkq2", 0.5, 1, 1, "q2", "kickb", "AVSS"),
    ("xmkin", 0.5, 1, 1, "kick", "kickb", "AVSS"),
    ("xmv3", 1, 1, 1, "v2", "kick", "AVSS"),
    ("xmv2", 2, 1, 1, "v1", "v1", "v2"),
    ("xmv1", 2, 1, 1, "stopb", "vbg", "v1"),
    ("xmin", 0.5, 1, 1, "stopb", "stop", "AVSS"),
    ("xmhk", 0.5, 8, 1, "stop", "stopb", "AVSS"),
    ("xmhr", 1, 1, 1, "stop", "kickb", "AVSS"),
    ("xmkhs", 0.5, 1, 1, "hs", "kickb", "AVSS"),
    ("xmct", 2, 1, 1, "rck_3", "stopb", "AVSS"),
    ("xmcs", 2, 1, 1, "rck_2", "kick", "rck_3"),
    ("xmcq", 4, 0.5, 1, "oc1", "stopb", "oc"),
    ("xmcp", 4, 0.5, 1, "o1", "kick", "oc1"),
]
PMOS = [
    ("xmlp", 0.5, 1, 1, "alive", "doneb", "AVDD"),
    ("xmap", 0.5, 4, 1, "done", "doneb", "AVDD"),
    ("xmbp", 0.5, 4, 1, "doneb", "done", "AVDD"),
    ("xmubp", 0.5, 1, 1, "ub", "u", "AVDD"),
    ("xmu", 1, 4, 1, "u", "pb", "AVDD"),
    ("xmsn", 2, 4, 1, "sp", "pb", "AVDD"),
    ("xmsw", 2, 1, 1, "sn", "done", "sp"),
    ("xmkp2", 0.5, 1, 1, "kickb", "doneb", "AVDD"),
    ("xmkp1", 0.5, 1, 1, "kickb", "en", "AVDD"),
    ("xmkp3", 0.5, 1, 1, "kickb", "steady", "AVDD"),
    ("xmrp", 0.5, 4, 1, "steady", "ramp", "AVDD"),
    ("xmrh", 1, 0.5, 1, "o1", "steady", "AVDD"),
    ("xmkip", 0.5, 1, 1, "kick", "kickb", "AVDD"),
    ("xmk1", 1, 1, 1, "k1", "enb", "AVDD"),
    ("xmk2", 1, 1, 1, "k2", "kickb", "k1"),
    ("xmkv2", 0.5, 1, 1, "v2", "kick", "AVDD"),
    ("xmkv1", 0.5, 1, 1, "v1", "kick", "AVDD"),
    ("xmip", 0.5, 4, 1, "stopb", "stop", "AVDD"),
    ("xmhp", 0.5, 4, 1, "stop", "stopb", "hs"),
    ("xmh", 1, 1, 1, "stop", "n1", "hs"),
    ("xmhs", 1, 0.5, 1, "hs", "kickb", "AVDD"),
    ("xmhd", 1, 1, 1, "AVDD", "n2", "AVDD"),
    ("xmkoc", 0.5, 1, 1, "oc", "kick", "AVDD"),
    ("xmcd", 5, 4, 1, "oc", "oc", "AVDD"),
    ("xmkoc1", 0.5, 1, 1, "oc1", "kick", "AVDD"),
]

# resistor chains left to right as (first net, last net, bars, bar length), each end above its
# transistors; a schematic chain is drawn as bars in series, which LVS merges back
CHAINS = [("AVSS", "sn", 20, 54.0), ("AVSS", "ramp", 12, 48.0), ("k2", "g", 20, 48.0), ("o1", "rck_2", 4, 16.0)]
BAR_W = 0.5
BAR_PITCH = 1.4
RAMP_CAP = {"w": "37u", "l": "37u"}

PORTS = ["AVDD", "AVSS", "en", "enb", "pb", "g", "o1", "vbg", "n1", "n2", "alive"]
PROBES = ["done", "doneb", "kickb", "u", "ub"]
SUPPLIES = ("AVDD", "AVSS")

# floor plan and wiring
X0 = 3.0
GAP = 1.0
WIRE = 0.4
PAD = 0.4
TRACK_PITCH = 0.9
COLUMN_SPACE = 0.8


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

    The gates are joined on one side (below if `below`) by a poly bar with one contact,
    over the drain strip unless the drain leaves on that side, and the strips leave on
    either side.
    """

    def __init__(self, drawing, name, w, l, fingers, x, below):
        self.drawing = drawing
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": fingers}
        variant = drawing.layout.create_cell(name, "SG13_dev", params)
        active = max(drawing.shapes(variant, ACTIV, db.DCplxTrans()), key=lambda box: box.area())
        trans = db.DCplxTrans(1, 0, False, x - active.left, -active.bottom)
        self.instance = drawing.cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        self.active = trans * active
        self.side = -1 if below else 1
        height = self.active.height()
        self.strips = [box.center().x for box in drawing.shapes(variant, METALS[M1], trans)
                       if box.height() > height - 0.01]
        self.gates = [box for box in drawing.shapes(variant, POLY, trans) if box.height() > height + 0.01]

    def move(self, dy):
        self.instance.transform(db.DCplxTrans(0, dy))
        self.active = self.active.moved(0, dy)

    def edge(self, side):
        return self.active.top if side > 0 else self.active.bottom

    def gate_x(self, drain_on_gate_side=False):
        """Where the gate contact goes: over the drain strip, or mid-gate if the drain passes the bar."""
        if drain_on_gate_side:
            return (self.gates[0].left + self.gates[0].right) / 2
        return self.strips[1]

    def gate(self, x, y):
        """Contact the gates at x on the poly bar and run Metal1 to height y."""
        base = self.edge(self.side)
        left, right = min(self.gates[0].left, x - 0.25), max(self.gates[-1].right, x + 0.25)
        self.drawing.box(POLY, left, base + self.side * 0.10, right, base + self.side * 0.70)
        middle = base + self.side * 0.40
        self.drawing.box(CONT, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        self.drawing.metal(M1, x - 0.15, middle - 0.15, x + 0.15, middle + 0.15)
        self.drawing.metal(M1, x - 0.1, middle, x + 0.1, y)

    def lead(self, index, y):
        """Run a strip on Metal1 to height y, out of the nearer edge."""
        x = self.strips[index]
        start = self.active.top if y > self.active.top else self.active.bottom
        self.drawing.metal(M1, x - 0.08, start, x + 0.08, y)


class Channel:
    """Metal2 tracks between two rows, shared by nets whose spans do not meet."""

    def __init__(self, name):
        self.name = name
        self.points = {}

    def add(self, net, x):
        self.points.setdefault(net, []).append(x)

    def pack(self, bottom):
        """Give each net the lowest track free at its left end. Returns the channel's top edge."""
        self.bottom = bottom
        tracks, self.track = [], {}
        self.spans = {net: (min(xs), max(xs)) for net, xs in self.points.items()}
        for net, (low, high) in sorted(self.spans.items(), key=lambda item: item[1]):
            free = next((k for k, right in enumerate(tracks) if right < low - 1.0), None)
            if free is None:
                tracks.append(high)
                free = len(tracks) - 1
            tracks[free] = high
            self.track[net] = free
        print(f"leywake_startup: {self.name} channel, {len(self.spans)} nets on {len(tracks)} tracks")
        return bottom + len(tracks) * TRACK_PITCH

    def y(self, net):
        return self.bottom + (self.track[net] + 0.5) * TRACK_PITCH

    def draw(self, d):
        for net, (low, high) in self.spans.items():
            d.hwire(M2, low, high, self.y(net))


def strip_nets(mos, drain, source):
    """Nets of the strips from left to right: sources outside, drains between."""
    return [source if index % 2 == 0 else drain for index in range(len(mos.strips))]


def place_row(d, name, devices, below):
    """Place a row of transistors from X0 at height 0, each with its nets."""
    placed = []
    x = X0
    for device in devices:
        mos = Mos(d, name, *device[1:4], x, below)
        placed.append((mos, *device[4:]))
        x = mos.active.right + GAP
    return placed


def chain_bars(x0):
    """Bar positions and nets of the resistor chains. Returns [(x, length)], jumpers, ends."""
    bars, jumpers, ends = [], [], []
    x = x0
    for first, last, count, length in CHAINS:
        start = len(bars)
        for k in range(count):
            bars.append((x, length))
            x += BAR_PITCH
        for k in range(count - 1):
            jumpers.append((start + k, start + k + 1, "top" if k % 2 == 0 else "bottom"))
        ends += [(first, start), (last, start + count - 1)]
    return bars, jumpers, ends


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leywake_startup")
    d = Drawing(layout, top)

    # Place both rows at height 0, to learn where every lead falls
    print("leywake_startup: transistors")
    nmos = place_row(d, "nmosHV", NMOS, below=True)
    pmos = place_row(d, "pmosHV", PMOS, below=False)
    right = max(mos.active.right for mos, *_ in nmos + pmos)
    channels = {name: Channel(name) for name in ("NMOS gate", "NMOS drain", "PMOS drain", "PMOS gate")}
    gate_points = {}
    for placed, gate_channel, drain_channel, supply in ((nmos, "NMOS gate", "NMOS drain", "AVSS"),
                                                        (pmos, "PMOS gate", "PMOS drain", "AVDD")):
        for mos, drain, gate, source in placed:
            x = mos.gate_x(drain == supply)
            gate_points[mos] = x
            channels[gate_channel].add(gate, x)
            for index, net in enumerate(strip_nets(mos, drain, source)):
                if net not in SUPPLIES:
                    channels[drain_channel].add(net, mos.strips[index])

    # Resistor chains above the rows; their ends fix some columns
    bars, jumpers, ends = chain_bars(X0)
    columns = {net: bars[index][0] + BAR_W / 2 for net, index in ends if net not in SUPPLIES + ("g",)}

    # Give every net that joins two places an M3 column, as near the middle of its leads as is free
    for net in sorted({net for channel in channels.values() for net in channel.points}):
        places = [channel for channel in channels.values() if net in channel.points]
        if net in columns or len(places) < 2:
            continue
        leads = sorted(x for channel in places for x in channel.points[net])
        centre = leads[len(leads) // 2]
        grid = [round(leads[0] - 2.0 + 0.05 * k, 2) for k in range(int((leads[-1] - leads[0] + 4.0) / 0.05))]
        free = [x for x in grid if all(abs(x - other) >= COLUMN_SPACE for other in columns.values())]
        assert free, f"no free column for {net}"
        columns[net] = min(free, key=lambda x: abs(x - centre))
    for net, x in columns.items():
        for channel in channels.values():
            if net in channel.points:
                channel.add(net, x)

    # Stack the channels and rows from the bottom strip up
    nmos_y = channels["NMOS gate"].pack(1.6) + 0.9
    for mos, *_ in nmos:
        mos.move(nmos_y)
    nmos_top = max(mos.active.top for mos, *_ in nmos)
    middle = channels["NMOS drain"].pack(nmos_top + 0.6)
    pmos_y = channels["PMOS drain"].pack(middle) + 1.0
    for mos, *_ in pmos:
        mos.move(pmos_y)
    pmos_top = max(mos.active.top for mos, *_ in pmos)
    well_bottom = pmos_y - 0.8
    ntap_y = channels["PMOS gate"].pack(pmos_top + 0.9) + 0.5
    well_top = ntap_y + 1.6
    strip_y = well_top + 1.5
    bars_y = strip_y + 2.2

    # Run every strip and gate to its track or tie
    print("leywake_startup: leads")
    for placed, gate_channel, drain_channel, supply, tie_y in (
            (nmos, "NMOS gate", "NMOS drain", "AVSS", 0.5), (pmos, "PMOS gate", "PMOS drain", "AVDD", ntap_y + 0.5)):
        for mos, drain, gate, source in placed:
            x, y = gate_points[mos], channels[gate_channel].y(gate)
            mos.gate(x, y)
            d.via(x, y, M1, M2)
            for index, net in enumerate(strip_nets(mos, drain, source)):
                if net == supply:
                    mos.lead(index, tie_y)
                else:
                    y = channels[drain_channel].y(net)
                    mos.lead(index, y)
                    d.via(mos.strips[index], y, M1, M2)
    for channel in channels.values():
        channel.draw(d)

    # Resistor bars, joined head to head
    print("leywake_startup: resistor chains")
    heads = []
    for x, length in bars:
        trans = db.DCplxTrans(1, 0, False, x, bars_y)
        d.pcell("rppd", {"w": f"{BAR_W:g}u", "l": f"{length:g}u", "b": 0}, trans)
        heads.append({"bottom": (x + BAR_W / 2, bars_y - 0.28), "top": (x + BAR_W / 2, bars_y + length + 0.28)})
    for a, b, side in jumpers:
        (xa, y), (xb, _) = heads[a][side], heads[b][side]
        d.metal(M1, xa, y - 0.15, xb, y + 0.15)
    for net, index in ends:
        x, y = heads[index]["bottom"]
        if net == "AVSS":
            d.metal(M1, x - 0.15, strip_y + 0.5, x + 0.15, y)
        elif net == "g":
            d.label("g", M1, x, y)
        else:
            d.via(x, y, M1, M3)

    # Ramp detector capacitor beside the last chain, its top plate on AVDD
    ramp_x, ramp_y = heads[dict(ends)["ramp"]]["bottom"]
    cap_x = heads[-1]["bottom"][0] + 2.5
    d.pcell("cmim", RAMP_CAP, db.DCplxTrans(1, 0, False, cap_x, bars_y))
    d.via(cap_x + 0.5, bars_y + 1.0, M3, M5)
    d.hwire(M3, ramp_x, cap_x + 0.5, bars_y + 1.0)
    d.vwire(M3, ramp_x, ramp_y, bars_y + 1.0)
    supply_x = right + 2.5
    d.via(supply_x, ntap_y + 0.5, M1, TM1)
    d.metal(TM1, supply_x - 0.82, ntap_y + 0.5, supply_x + 0.82, bars_y + 2.0)
    width = cap_x + float(RAMP_CAP["w"].rstrip("u")) + 0.6

    # M3 columns from the lowest track of each net to its highest, or to its resistor head
    print(f"leywake_startup: {len(columns)} columns")
    resistor_ends = {net: heads[index]["bottom"][1] for net, index in ends}
    for net, x in columns.items():
        ys = [channel.y(net) for channel in channels.values() if net in channel.points]
        for y in ys:
            d.via(x, y, M2, M3)
        if net in resistor_ends:
            ys.append(resistor_ends[net])
        d.vwire(M3, x, min(ys), max(ys))

    # Substrate ties below the rows and below the bars, joined at the left; n-well tie above the PMOS
    d.tie("ptap1", 0.0, 0.0, width, 1.0, reach=0.0)
    d.tie("ptap1", 0.0, 1.4, 1.0, strip_y - 0.4)
    d.tie("ptap1", 0.0, strip_y, cap_x - 1.5, strip_y + 1.0, reach=0.0)
    d.tie("ntap1", X0 - 1.0, ntap_y, supply_x + 1.0, ntap_y + 1.0, reach=0.0)
    d.box(NWELL, X0 - 1.2, well_bottom, supply_x + 1.5, well_top)
    d.box(THICK_OXIDE, X0 - 0.27, nmos_y - 0.52, right + 0.27, nmos_top + 0.52)
    d.box(THICK_OXIDE, X0 - 0.62, pmos_y - 0.62, right + 0.62, pmos_top + 0.62)

    # Label ports and probed nets on a track
    d.label("AVSS", M1, 10.0, 0.5)
    d.label("AVDD", M1, 10.0, ntap_y + 0.5)
    for net in PORTS + PROBES:
        for channel in channels.values():
            if net in channel.points:
                d.label(net, M2, channel.spans[net][0], channel.y(net))
                break

    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            cell.delete()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"leywake_startup: {box.width():.1f} x {box.height():.1f} um written to {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/leywake_startup.gds")
