#!/usr/bin/env python3
# Latch-up and wide-metal spacing rules

import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"
TIE_REACH = 20.0        # LU.b, um
SEARCH = 4              # report the smallest space out to 4 times the rule

# layer, kit rule name, wider than, run above, space (um)
SPACING_RULES = [("Metal1", "M1.e", 0.3, 1.0, 0.22), ("Metal1", "M1.f", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING_RULES += [(f"Metal{number}", f"M{number}.e", 0.39, 1.0, 0.24),
                      (f"Metal{number}", f"M{number}.f", 10.0, 10.0, 0.6)]
SPACING_RULES.append(("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0))


class RuleError(Exception):
    pass


def layer_sources():
    path = KIT / "sg13g2.lyp"
    if not path.is_file():
        raise RuleError(f"{path}: no layer properties")
    return {node.findtext("name"): node.findtext("source")
            for node in ElementTree.parse(path).iter("properties")}


def load(path):
    if not Path(path).is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


class Block:
    def __init__(self, layout, top, sources):
        self.layout, self.top, self.sources = layout, top, sources

    def um(self, value):
        return round(value / self.layout.dbu)

    def region(self, name):
        info = db.LayerInfo.from_string(self.sources[name])
        index = self.layout.find_layer(info)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))


# Place enough points on the circle that no chord falls more than half a
# database unit inside it.
def disc(radius):
    count = max(8, math.ceil(math.pi * math.sqrt(radius)))
    step = 2 * math.pi / count
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(count)])


# Build the sum from edge bands and discs on the convex corners, because
# KLayout's own Minkowski sum slows with the square of the disc's points.
def reach(ties, radius):
    circle = disc(radius)
    area = ties + ties.edges().extended(0, 0, radius, radius, False)
    for corner in ties.corners_dots(-180, 0, True, False).each():
        area.insert(circle.moved(db.Vector(corner.p1)))
    return area.merged()


# LU.b
# N+ and ties are derived exactly as in the kit's KLayout DRC deck (its common
# derivations and section 7.2, Latch-up), so both judge the same shapes. The
# p-well is the extent less PWell block, NWell and the edge of DigiSub. N+ is
# Activ outside pSD and nSD block, a tie is Activ under pSD, both in the p-well.
# The deck flags only N+ areas lying wholly beyond 20 um of every tie, whereas
# here every point of N+ must be within 20 um.
def latchup(block):
    activ = block.region("Activ.drawing")
    psd = block.region("pSD.drawing")
    digisub = block.region("DigiSub.drawing")
    pwell = (db.Region(block.top.bbox()) - block.region("PWell.block") - block.region("NWell.drawing")
             - (digisub - digisub.sized(-1)))
    nplus = (activ - psd - block.region("nSD.block")) & pwell
    ties = activ & psd & pwell

    if nplus.is_empty():
        return "worst_um = none violations = 0 (no N+ area outside a well)", 0
    if ties.is_empty():
        count = nplus.count()
        return f"worst_um = none violations = {count} (no substrate tie)", count

    # count N+ areas with a part out of reach
    outside = nplus - reach(ties, block.um(TIE_REACH))
    violations = nplus.overlapping(outside).count()

    # search the smallest covering radius in database units
    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(1.01 * math.hypot(box.width(), box.height())) + 2
    if outside.is_empty():
        high = block.um(TIE_REACH)
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return f"worst_um = {high * block.layout.dbu:.3f} violations = {violations}", violations


# Wide-metal spacing
# As in the kit's deck (sections 5.16, 5.17 and 5.25), the wide part of a layer
# is what survives shrinking and regrowing by half the width, and the space is
# a separation check between the layer and that part with a projection filter.
# TM2.bR leaves the inductor (IND) areas out of the wide part, as the deck does.
# The check is run unshielded, because a shielded one sees each wide line's
# own copy in the layer and misses the space between two wide lines.
def spacing(block, layer, width, run, space):
    metal = block.region(f"{layer}.drawing")
    candidates = metal - block.region("IND.drawing") if layer == "TopMetal2" else metal
    half = block.um(width / 2)
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return f"worst_space_um = none violations = 0 (no {layer} line wider than {width:g} um)", 0

    pairs = metal.separation_check(wide, block.um(SEARCH * space), min_projection=block.um(run) + 1,
                                   shielded=False)
    if pairs.is_empty():
        return (f"worst_space_um = none violations = 0 (no space below {SEARCH * space:g} um"
                f" beside a wide {layer} line over a run above {run:g} um)"), 0
    worst = min(pair.distance() for pair in pairs.each())
    violations = pairs.with_distance(0, block.um(space), False).polygons().merged().count()
    return f"worst_space_um = {worst * block.layout.dbu:.3f} violations = {violations}", violations


def check(path, sources):
    print(f"rules: reading {path}", flush=True)
    layout, top = load(path)
    block = Block(layout, top, sources)
    total = 0

    print(f"rules: {top.name} LU.b, N+ to substrate tie within {TIE_REACH:g} um", flush=True)
    line, violations = latchup(block)
    print(f"{top.name} LU.b {line}", flush=True)
    total += violations

    print(f"rules: {top.name} wide-metal spacing", flush=True)
    for layer, name, width, run, space in SPACING_RULES:
        line, violations = spacing(block, layer, width, run, space)
        print(f"{top.name} {name} {line}", flush=True)
        total += violations
    return total


def main(paths):
    if not paths:
        print("rules: usage: rules.py LAYOUT.gds [LAYOUT.gds ...]", file=sys.stderr)
        return 2
    try:
        sources = layer_sources()
    except (RuleError, ElementTree.ParseError) as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1

    # check every layout before the verdict
    failed = False
    total = 0
    for path in paths:
        try:
            total += check(path, sources)
        except RuleError as error:
            print(f"rules: error: {error}", file=sys.stderr)
            failed = True

    if failed:
        print("rules: FAIL, a layout could not be checked", file=sys.stderr)
        return 1
    verdict = "FAIL" if total else "pass"
    print(f"rules: {verdict}, layouts = {len(paths)} violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
