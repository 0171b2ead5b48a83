# ======================================================================
# tie_cells.py           Diffusion and tie fixtures of the latch-up check
# ======================================================================

import argparse
import os
import random
import sys

import klayout.db as db

# The drawing module is shared with the fixtures of the other checks
# and lies one folder up.
sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from fixture_drawing import LAYERS, Drawing

# A pactiv box is P+ Activ, Activ under pSD of the same size
KINDS = sorted(LAYERS) + ["pactiv"]

GARBLED_SEED  = 7
GARBLED_BYTES = 4096

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def draw_boxes(layout, cell, boxes):
    for kind, *corners in boxes:
        layers = ("Activ", "pSD") if kind == "pactiv" else (kind,)
        for layer in layers:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DBox(*(float(value) for value in corners)))


def write_garbled(path):
    with open(path, "wb") as handle:
        handle.write(random.Random(GARBLED_SEED).randbytes(GARBLED_BYTES))


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(prog="tie_cells.py")
    parser.add_argument("gds")
    parser.add_argument("--name", default="tie_cell")
    parser.add_argument("--box", nargs=5, action="append", default=[],
                        metavar=("KIND", "X0", "Y0", "X1", "Y1"),
                        help=f"box in um, KIND one of {', '.join(KINDS)}")
    parser.add_argument("--child-box", nargs=5, action="append", default=[],
                        metavar=("KIND", "X0", "Y0", "X1", "Y1"),
                        help="box of a child cell, placed at --child-at")
    parser.add_argument("--child-at", nargs=2, type=float, default=(0.0, 0.0),
                        metavar=("X", "Y"))
    parser.add_argument("--second-top", action="store_true",
                        help="add a second top cell holding one Activ box")
    parser.add_argument("--empty", action="store_true", help="write a GDS without cells")
    parser.add_argument("--garbled", action="store_true", help="write random bytes")
    options = parser.parse_args()
    for kind, *_ in options.box + options.child_box:
        if kind not in KINDS:
            parser.error(f"unknown kind {kind}")
    return options


def main():
    options = arguments()
    if options.garbled:
        write_garbled(options.gds)
        return

    drawing = Drawing(options.name)
    if options.empty:
        drawing.layout.delete_cell(drawing.cell.cell_index())
        drawing.write(options.gds)
        return

    layout = drawing.layout
    draw_boxes(layout, drawing.cell, options.box)
    if options.child_box:
        child = layout.create_cell("tie_child")
        draw_boxes(layout, child, options.child_box)
        drawing.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(*options.child_at)))
    if options.second_top:
        spare = layout.create_cell("spare")
        draw_boxes(layout, spare, [("Activ", 0, 0, 1, 1)])
    drawing.write(options.gds)


if __name__ == "__main__":
    main()
