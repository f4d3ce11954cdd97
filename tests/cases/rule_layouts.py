# Small layouts for the rule tests

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def write(path, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# Latch-up

def tie_at(path, distance):
    """A 1 um tie at the origin, N+ whose far corner is distance away on a 3-4-5 diagonal."""
    tie = (0, 0, 1, 1)
    corner = (1 + 0.6 * distance, 1 + 0.8 * distance)
    return write(path, "tie_at", [(ACTIV, tie), (PSD, tie), (ACTIV, (3, 3) + corner)])


def ring_tie(path):
    """A 60 um square ring tie 1 um wide around N+ 20 um square, whose centre is 29 um from the ring."""
    ring = [(0, 0, 60, 1), (0, 59, 60, 60), (0, 1, 1, 59), (59, 1, 60, 59)]
    shapes = [(layer, box) for box in ring for layer in (ACTIV, PSD)]
    return write(path, "ring_tie", shapes + [(ACTIV, (20, 20, 40, 40))])


def nplus_in_well(path):
    """N+ 50 um from the tie, all of it inside NWell."""
    return write(path, "nplus_in_well", [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1)),
                                         (NWELL, (48, -2, 56, 6)), (ACTIV, (50, 0, 54, 4))])


def no_tie(path):
    return write(path, "no_tie", [(ACTIV, (0, 0, 4, 4)), (ACTIV, (10, 0, 14, 4))])


# Wide-metal spacing

def pair(path, layer, wide, narrow, length, space, wide_first=True):
    """A wide and a narrow vertical line, both length long, side by side at space."""
    widths = (wide, narrow) if wide_first else (narrow, wide)
    boxes = [(0, 0, widths[0], length), (widths[0] + space, 0, widths[0] + space + widths[1], length)]
    return write(path, "pair", [(METAL[layer], box) for box in boxes])


def short_neighbour(path, layer, wide, narrow, run, space):
    """A wide line 3 um long beside a narrow line run long, centred on it."""
    start = (3 - run) / 2
    return write(path, "short_neighbour", [(METAL[layer], (0, 0, wide, 3)),
                                           (METAL[layer], (wide + space, start, wide + space + narrow, start + run))])


def empty(path):
    layout = db.Layout()
    layout.write(str(path))
    return path


def truncated(path, source):
    path.write_bytes(source.read_bytes()[:60])
    return path


def garbled(path):
    path.write_text("This is not a GDS stream.\n")
    return path
