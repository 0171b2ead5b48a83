# ======================================================================
# island_slice.py        Small ballasted fixture of the ballast tools
# ======================================================================

import argparse
import os
import sys

# The drawing module is shared with the fixtures of the other checks
# and lies one folder up.
sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from fixture_drawing import Drawing

# Finger row across x (um)
SOURCE = 0.5
GATE   = 0.6
DRAIN  = 0.75
ISLAND = 1.12
SPACE  = 1.0

CONT       = 0.16
CONT_PITCH = 0.34
CONT_END   = 0.16
VIA1       = 0.19
ROW_BOTTOM = 2.0

# ----------------------------------------------------------------------
# One half
# ----------------------------------------------------------------------

# Each pair of fingers, left to right: source, gate, drain, ballast,
# island, ballast, drain, gate, source. The island's Metal1 column
# rises to the pad strap; the drains keep a local Metal1 strip.
def half_sizes(options, pad):
    width = getattr(options, f"{pad.lower()}_width") or options.width
    pairs = getattr(options, f"{pad.lower()}_pairs") or options.pairs
    ballast = getattr(options, f"{pad.lower()}_ballast") or options.ballast
    lengths = {int(finger): float(length) for half, finger, length in options.ballast_of
               if half == pad}
    return width, pairs, ballast, lengths


# Island Activ boxes and the pad label of one half, as draw_half places
# them, for the fixture network
def half_plan(options, pad):
    width, pairs, ballast, lengths = half_sizes(options, pad)
    bottom, top = ROW_BOTTOM, ROW_BOTTOM + width
    boxes = []
    x = 0.0
    for pair in range(1, pairs + 1):
        x += SOURCE + GATE + DRAIN + lengths.get(2 * pair - 1, ballast)
        boxes.append((x, bottom, x + ISLAND, top))
        x += ISLAND + lengths.get(2 * pair, ballast) + DRAIN + GATE + SOURCE + SPACE
    label = (x / 2, top + 1.5)
    if pad == "PADN":
        boxes = [(left, -upper, right, -lower) for left, lower, right, upper in boxes]
        label = (label[0], -label[1])
    return boxes, label


def draw_half(drawing, options, pad):
    width, pairs, ballast, lengths = half_sizes(options, pad)
    dropped = {(int(island), int(cut)) for half, island, cut in options.drop_cut if half == pad}

    bottom, top = ROW_BOTTOM, ROW_BOTTOM + width
    strap = (top + 1.0, top + 2.0)
    x = 0.0
    for pair in range(1, pairs + 1):
        left = lengths.get(2 * pair - 1, ballast)
        right = lengths.get(2 * pair, ballast)
        start = x
        x += SOURCE
        x = draw_gate(drawing, x, bottom, top)
        x = draw_drain(drawing, x, bottom, top)
        x = draw_ballast(drawing, options, x, left, bottom, top)
        draw_island(drawing, x, bottom, top, strap, pair, dropped)
        x += ISLAND
        x = draw_ballast(drawing, options, x, right, bottom, top)
        x = draw_drain(drawing, x, bottom, top)
        x = draw_gate(drawing, x, bottom, top)
        x += SOURCE
        drawing.box("Activ", start, bottom, x, top)
        x += SPACE

    drawing.box("Metal2", 0, strap[0], x, strap[1])
    drawing.label("Metal2", pad, x / 2, sum(strap) / 2)


def draw_gate(drawing, x, bottom, top):
    drawing.box("GatPoly", x, bottom - 0.18, x + GATE, top + 0.18)
    return x + GATE


def draw_drain(drawing, x, bottom, top):
    centre = x + DRAIN / 2
    for y in column(bottom, top):
        drawing.box("Cont", centre - CONT / 2, y, centre + CONT / 2, y + CONT)
    drawing.box("Metal1", centre - 0.15, bottom + 0.07, centre + 0.15, top - 0.07)
    return x + DRAIN


def draw_ballast(drawing, options, x, length, bottom, top):
    if not options.no_salblock:
        drawing.box("SalBlock", x, bottom - 0.28, x + length, top + 0.28)
    return x + length


def draw_island(drawing, x, bottom, top, strap, pair, dropped):
    centre = x + ISLAND / 2
    for number, y in enumerate(column(bottom, top), 1):
        if (pair, number) not in dropped:
            drawing.box("Cont", centre - CONT / 2, y, centre + CONT / 2, y + CONT)
    drawing.box("Metal1", centre - 0.5, bottom + 0.07, centre + 0.5, strap[1] - 0.1)
    for offset in (-0.3, 0.1):
        y = sum(strap) / 2 - VIA1 / 2
        drawing.box("Via1", centre + offset, y, centre + offset + VIA1, y + VIA1)


def column(bottom, top):
    """Bottom edges of a centred cut column at the contact pitch."""
    count = int((top - bottom - 2 * CONT_END - CONT) / CONT_PITCH + 1e-9) + 1
    span = (count - 1) * CONT_PITCH + CONT
    first = bottom + (top - bottom - span) / 2
    return [first + k * CONT_PITCH for k in range(count)]


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def arguments(words=None):
    parser = argparse.ArgumentParser(prog="island_slice.py")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="ballast_fixture")
    parser.add_argument("--width", type=float, default=2.0)
    parser.add_argument("--pairs", type=int, default=2)
    parser.add_argument("--ballast", type=float, default=1.6)
    parser.add_argument("--padn-width", type=float)
    parser.add_argument("--padn-pairs", type=int)
    parser.add_argument("--padn-ballast", type=float)
    parser.add_argument("--padp-width", type=float)
    parser.add_argument("--padp-pairs", type=int)
    parser.add_argument("--padp-ballast", type=float)
    parser.add_argument("--ballast-of", nargs=3, action="append", default=[],
                        metavar=("PAD", "FINGER", "UM"))
    parser.add_argument("--drop-cut", nargs=3, action="append", default=[],
                        metavar=("PAD", "ISLAND", "CUT"))
    parser.add_argument("--no-salblock", action="store_true")
    return parser.parse_args(words)


if __name__ == "__main__":
    options = arguments()
    drawing = Drawing(options.cell)
    draw_half(drawing, options, "PADP")
    drawing.mirror = True
    draw_half(drawing, options, "PADN")
    drawing.write(options.gds)
