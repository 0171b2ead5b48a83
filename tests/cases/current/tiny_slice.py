# ======================================================================
# tiny_slice.py          Small slice-like fixture of the current check
# ======================================================================

import argparse
import os
import sys

# The drawing module is shared with the fixtures of the other checks
# and lies one folder up.
sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from fixture_drawing import Drawing

CONT = 0.16
VIA1 = 0.19

# ----------------------------------------------------------------------
# One half
# ----------------------------------------------------------------------

# Rows of a half from the axis outwards (y in um): IOVSS strap, MNS,
# MNC, pad strap, MP in its well, IOVDD strap. Each device is one
# finger of 2 um by 0.6 um; its left diffusion is on the pad or IOVSS
# column, its right one on the MID or IOVDD column.
def draw_half(drawing, options, pad, strap_width):
    width = options.width
    left = options.left
    drop = set(options.drop)

    # Straps
    drawing.box("Metal2", 0, 0.0, width, 2.0)
    drawing.label("Metal2", "IOVSS", width / 2, 1.0)
    if strap_width > 0:
        drawing.box("Metal2", 0, 8.5, width, 8.5 + strap_width)
        drawing.label("Metal2", pad, width / 2, 8.5 + strap_width / 2)
    drawing.box("Metal2", 0, 13.5, width, 15.5)
    drawing.label("Metal2", "IOVDD", width / 2, 14.5)

    # Devices
    if "MNS" not in drop:
        draw_finger(drawing, left, 2.5)
    if "MNC" not in drop:
        draw_finger(drawing, left, 5.5)
    if "MP" not in drop:
        draw_finger(drawing, left, 11.0)
        drawing.box("NWell", left - 0.5, 10.7, left + 4.5, 13.3)
        drawing.box("pSD", left - 0.3, 10.8, left + 4.3, 13.2)

    # IOVSS column
    drawing.box("Metal1", left - 1.0, 0.5, left + 1.6, 4.5)
    drawing.cut_grid("Via1", VIA1, left - 0.7, 0.6, 4, 3, 0.4)

    # MID column
    drawing.box("Metal1", left + 2.4, 2.5, left + 5.0, 7.5)

    # Pad column, with an optional neck between the strap and MP
    neck = options.neck if pad == "PADP" else None
    column_neck = options.column_neck if pad == "PADP" else None
    drawing.box("Metal1", left - 1.0, 5.5, left + 1.6, 10.6)
    if column_neck is None:
        drawing.box("Metal1", left - 1.0, 10.6, left - 1.0 + (neck or 2.6), 11.0)
    else:
        draw_column_neck(drawing, left, strap_width, *column_neck)
    drawing.box("Metal1", left - 1.0, 11.0, left + 1.6, 13.0)
    vias = options.pad_vias if pad == "PADP" else 6
    drawing.cut_grid("Via1", VIA1, left - 0.8, 8.5 + strap_width / 2 - VIA1 / 2, vias, 1, 0.4)

    # IOVDD column
    drawing.box("Metal1", left + 2.4, 11.0, left + 5.0, 15.0)
    drawing.cut_grid("Via1", VIA1, left + 2.7, 13.8, 4, 3, 0.4)


# MP reaches the pad strap on a 0.74 um Metal2 column instead of Metal1.
# The column narrows to WIDTH over LENGTH about its axis, 0.2 um above
# the strap, so the neck is a piece of its own.
def draw_column_neck(drawing, left, strap_width, width, length):
    x = left - 0.9
    top = 8.5 + strap_width
    drawing.box("Metal2", x, top - 0.1, x + 0.74, top + 0.2)
    drawing.box("Metal2", x + (0.74 - width) / 2, top + 0.2, x + (0.74 + width) / 2, top + 0.2 + length)
    drawing.box("Metal2", x, top + 0.2 + length, x + 0.74, 12.8)
    drawing.cut_grid("Via1", VIA1, x + 0.275, 11.3, 1, 4, 0.4)


def draw_finger(drawing, left, bottom):
    drawing.box("Activ", left, bottom, left + 4.0, bottom + 2.0)
    drawing.box("GatPoly", left + 1.7, bottom - 0.3, left + 2.3, bottom + 2.3)
    drawing.cut_grid("Cont", CONT, left + 0.3, bottom + 0.25, 3, 4, 0.45)
    drawing.cut_grid("Cont", CONT, left + 2.6, bottom + 0.25, 3, 4, 0.45)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="tiny_slice.py")
    parser.add_argument("gds")
    parser.add_argument("--width", type=float, default=12.0)
    parser.add_argument("--left", type=float, default=3.0)
    parser.add_argument("--pad-strap", type=float, default=2.0)
    parser.add_argument("--padn-strap", type=float, default=2.0)
    parser.add_argument("--pad-vias", type=int, default=6)
    parser.add_argument("--neck", type=float)
    parser.add_argument("--column-neck", type=float, nargs=2, metavar=("WIDTH", "LENGTH"))
    parser.add_argument("--drop", nargs="*", default=[], choices=("MP", "MNC", "MNS"))
    return parser.parse_args(argv)


def draw_slice(options, name="tiny_slice"):
    drawing = Drawing(name)
    draw_half(drawing, options, "PADP", options.pad_strap)
    drawing.mirror = True
    draw_half(drawing, options, "PADN", options.padn_strap)
    drawing.mirror = False
    return drawing


if __name__ == "__main__":
    options = arguments()
    draw_slice(options).write(options.gds)
