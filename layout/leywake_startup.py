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
# The pair sits under its loads, xmdb in two halves round xmda, and the mirrors as ca la lb cb.
# xmap2 goes last, because its 20 um gate would push the kick switches onto the follower's columns.
NMOS = [
    ("xmdb", 2, 1, 1, "mb", "n2", "dt"),
    ("xmda", 2, 1, 1, "ma", "nref", "dt"),
    ("xmdb", 2, 1, 1, "mb", "n2", "dt"),
    ("xmdt", 1, 4, 1, "dt", "sd", "AVSS"),
    ("xmya", 1, 1, 1, "ya", "ya", "AVSS"),
    ("xmyb", 1, 1, 1, "low", "ya", "AVSS"),
    ("xmin", 0.5, 1, 1, "lowb", "low", "AVSS"),
    ("xman1", 0.5, 1, 1, "alive", "low", "AVSS"),
    ("xmcw", 1, 1, 1, "o1", "low", "ks"),
    ("xman2", 0.5, 1, 1, "alive", "enb", "AVSS"),
    ("xmcs", 2.5, 4, 1, "ks", "sd", "AVSS"),
    ("xmsn", 1, 4, 1, "sd", "sd", "AVSS"),
    ("xmrs", 0.5, 4, 1, "nref", "sd", "AVSS"),
    ("xmrf", 1.5, 1, 1, "nref", "g", "rs"),
]
PMOS = [
    ("xmca", 1, 1, 1, "ya", "ma", "AVDD"),
    ("xmla", 1, 1, 1, "ma", "ma", "AVDD"),
    ("xmlb", 1, 1, 1, "mb", "mb", "AVDD"),
    ("xmcb", 1, 1, 1, "low", "mb", "AVDD"),
    ("xmlr", 0.5, 1, 1, "low", "en", "AVDD"),
    ("xmh", 2, 0.5, 1, "rr_1", "low", "AVDD"),
    ("xmip", 0.5, 1, 1, "lowb", "low", "AVDD"),
    ("xmap1", 1, 1, 1, "al1", "low", "AVDD"),
    ("xmk1", 1, 1, 1, "k1", "enb", "AVDD"),
    ("xmk2", 1, 1, 1, "k2", "lowb", "k1"),
    ("xmsd", 0.5, 40, 1, "sd", "enb", "AVDD"),
    ("xmap2", 0.5, 20, 1, "alive", "enb", "al1"),
]


def chain(nodes):
    """Bars of a series chain as (left, right) nets, the first node on the left."""
    return [(a, b) if k % 2 == 0 else (b, a) for k, (a, b) in enumerate(zip(nodes, nodes[1:]))]


# resistor bars from the bottom up as (left, right) nets
REFERENCE = ([("AVSS", "AVSS")]
             + chain(["rs"] + [f"rs_{k}" for k in range(1, 13)] + ["AVSS"])
             + chain(["nref", "rr_4", "rr_3", "rr_2", "rr_1", "AVDD"])
             + [("AVSS", "AVSS")])
KICK = chain(["k2", "rk_1", "rk_2", "rk_3", "g"])
REFERENCE_LENGTH = 96.0
KICK_LENGTH = 288.0
BAR_W = 0.5
BAR_PITCH = 1.4
BAR_CLEARANCE = 1.2
DECISION_CAP = {"w": "6u", "l": "6u"}
ALIVE_CAP = {"w": "11.5u", "l": "11.5u"}

PORTS = ["AVDD", "AVSS", "en", "enb", "g", "o1", "n2", "alive"]
PROBES = ["low", "lowb", "nref", "sd", "dt"]
SUPPLIES = ("AVDD", "AVSS")
TAPPED = ("rs", "nref", "rr_1", "k2", "g", "low", "alive")

# floor plan and wiring
X0 = 13.0
CAP_X = 3.0
KICK_X, KICK_Y = 2.0, 2.2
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


def bars(d, x, y, length, nets):
    """Horizontal rppd bars from y up, joined at the ends where neighbours share a net.

    Returns the Metal1 heads of every bar as ((x, y) left, (x, y) right).
    """
    heads = []
    for k in range(len(nets)):
        trans = db.DCplxTrans(1, 90, False, x + length, y + k * BAR_PITCH)
        child = d.pcell("rppd", {"w": f"{BAR_W:g}u", "l": f"{length:g}u", "b": 0}, trans)
        ends = d.shapes(child, METALS[M1], trans)
        heads.append(tuple((box.center().x, box.center().y) for box in (ends[0], ends[-1])))
    for k in range(len(nets) - 1):
        for side in (0, 1):
            net = nets[k][side]
            if net == nets[k + 1][side] and net not in SUPPLIES:
                (xa, ya), (_, yb) = heads[k][side], heads[k + 1][side]
                d.metal(M1, xa - 0.15, ya, xa + 0.15, yb)
    return heads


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

    # Give every net that joins two places or a resistor an M3 column, as near the middle of its leads as is free
    columns = {}
    for net in sorted({net for channel in channels.values() for net in channel.points}):
        places = [channel for channel in channels.values() if net in channel.points]
        if len(places) < 2 and net not in TAPPED:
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

    # Stack the channels and rows above the kick bars, from the substrate strip up
    strip_y = KICK_Y + (len(KICK) - 1) * BAR_PITCH + BAR_W + BAR_CLEARANCE
    nmos_y = channels["NMOS gate"].pack(strip_y + 1.6) + 0.9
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

    # Run every strip and gate to its track or tie
    print("leywake_startup: leads")
    for placed, gate_channel, drain_channel, supply, tie_y in (
            (nmos, "NMOS gate", "NMOS drain", "AVSS", strip_y + 0.5),
            (pmos, "PMOS gate", "PMOS drain", "AVDD", ntap_y + 0.5)):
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

    # Put the AVDD riser and the reference array right of the rows
    supply_x = right + 3.0
    array_x = supply_x + 5.0
    array_right = array_x + REFERENCE_LENGTH
    array_y = strip_y + 1.0 + BAR_CLEARANCE
    ring_top = array_y + (len(REFERENCE) - 1) * BAR_PITCH + BAR_W + BAR_CLEARANCE
    width = KICK_X + KICK_LENGTH + 2.0

    # Draw the kick resistor along the bottom, both ends at the left
    print("leywake_startup: resistor bars")
    taps = {}
    kick = bars(d, KICK_X, KICK_Y, KICK_LENGTH, KICK)
    for (left, _), (x, y) in zip(KICK, (head[0] for head in kick)):
        if left in TAPPED:
            taps.setdefault(left, []).append((x, y))
            d.via(x, y, M1, M4)

    # Draw the reference array in a ptap ring, dummies and the chain's foot tied to the ring
    reference = bars(d, array_x, array_y, REFERENCE_LENGTH, REFERENCE)
    ring_left, ring_right = array_x - BAR_CLEARANCE - 1.0, array_right + BAR_CLEARANCE + 1.0
    supply_tap = None
    for nets, heads in zip(REFERENCE, reference):
        for side, (net, (x, y)) in enumerate(zip(nets, heads)):
            if net == "AVSS":
                d.metal(M1, ring_left + 0.5 if side == 0 else ring_right - 0.5, y - 0.15, x, y + 0.15)
            elif net == "AVDD":
                supply_tap = (x, y)
                d.via(x, y, M1, M4)
            elif net in TAPPED and net not in taps:
                taps[net] = [(x, y)]
                d.via(x, y, M1, M4)
    d.tie("ptap1", ring_left, strip_y + 1.4, ring_left + 1.0, ring_top - 0.4)
    d.tie("ptap1", ring_right - 1.0, strip_y + 1.4, ring_right, ring_top - 0.4)
    d.tie("ptap1", ring_left, ring_top, ring_right, ring_top + 1.0, reach=0.0)

    # Place the decision capacitor left of the rows, top plate on low and bottom plate on AVDD
    # Keep the capacitor by low's column, because every fF on low lengthens the hold and the start-up.
    print("leywake_startup: decision capacitor")
    cap_y = (strip_y + 1.0 + well_top) / 2 - 3.0
    d.pcell("cmim", DECISION_CAP, db.DCplxTrans(1, 0, False, CAP_X, cap_y))
    low_x, low_y = CAP_X + 7.6, cap_y + 4.5
    assert all(abs(low_y - y) > 0.65 for points in taps.values() for _, y in points), "capacitor feed on a tap line"
    d.via(low_x, low_y, M4, TM1)
    d.hwire(TM1, low_x, CAP_X + 3.0, low_y, width=1.64)
    taps["low"] = [(low_x, low_y)]
    plate_x = CAP_X + 3.0
    d.metal(M1, plate_x - 0.2, ntap_y + 0.08, X0 - 1.0, ntap_y + 0.92)
    d.via(plate_x, ntap_y + 0.5, M1, M5)
    d.vwire(M5, plate_x, cap_y + 5.0, ntap_y + 0.5)

    # Place the alive capacitor right of the array, top plate on alive and bottom plate on AVSS
    print("leywake_startup: alive capacitor")
    alive_x = ring_right + 4.0
    alive_y = (strip_y + ring_top) / 2 - 5.75
    d.pcell("cmim", ALIVE_CAP, db.DCplxTrans(1, 0, False, alive_x, alive_y))
    feed_x, feed_y = alive_x - 1.6, alive_y + 5.75
    assert all(abs(feed_y - y) > 0.65 for points in taps.values() for _, y in points), "capacitor feed on a tap line"
    d.via(feed_x, feed_y, M4, TM1)
    d.hwire(TM1, feed_x, alive_x + 3.0, feed_y, width=1.64)
    taps["alive"] = [(feed_x, feed_y)]
    plate_x = alive_x + 5.75
    d.via(plate_x, strip_y + 0.5, M1, M5)
    d.vwire(M5, plate_x, strip_y + 0.5, alive_y)

    # Run AVDD from the n-well tie to the top of the reference chain
    d.via(supply_x, ntap_y + 0.5, M1, M3)
    d.via(supply_x, supply_tap[1], M3, M4)
    d.hwire(M4, supply_x, supply_tap[0], supply_tap[1])
    d.vwire(M3, supply_x, supply_tap[1], ntap_y + 0.5)

    # Join each net's tracks on its M3 column, and run M4 out to its resistor or capacitor
    print(f"leywake_startup: {len(columns)} columns")
    for net, x in columns.items():
        ys = [channel.y(net) for channel in channels.values() if net in channel.points]
        for y in ys:
            d.via(x, y, M2, M3)
        for tap_x, tap_y in taps.get(net, []):
            d.via(x, tap_y, M3, M4)
            d.hwire(M4, x, tap_x, tap_y)
            ys.append(tap_y)
        d.vwire(M3, x, min(ys), max(ys))

    # Tie the substrate below and above the kick bars, and the n-well above the PMOS
    d.tie("ptap1", 0.0, 0.0, width, 1.0, reach=0.0)
    d.tie("ptap1", 0.0, strip_y, width, strip_y + 1.0, reach=0.0)
    for x in (0.35, width - 0.35):
        d.vwire(M1, x, 0.5, strip_y + 0.5, width=0.5)
    d.tie("ntap1", X0 - 1.0, ntap_y, supply_x + 1.0, ntap_y + 1.0, reach=0.0)
    d.box(NWELL, X0 - 1.2, well_bottom, supply_x + 1.5, well_top)
    d.box(THICK_OXIDE, X0 - 0.27, nmos_y - 0.52, right + 0.27, nmos_top + 0.52)
    d.box(THICK_OXIDE, X0 - 0.62, pmos_y - 0.62, right + 0.62, pmos_top + 0.62)

    # Label ports and probed nets on a track
    d.label("AVSS", M1, X0, strip_y + 0.5)
    d.label("AVDD", M1, X0, ntap_y + 0.5)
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
