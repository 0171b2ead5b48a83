# ======================================================================
# resistor_strips.py     rppd strips between a PADP and a PADN strap
# ======================================================================

import argparse
import os
import sys

# The drawing module is shared with the fixtures of the other checks
# and lies one folder up.
sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from fixture_drawing import Drawing

CONT       = 0.16
CONT_PITCH = 0.34
CONT_ROWS  = 3
HEAD       = 1.4
TAB_MARGIN = 2.0

# Straps (y in um): PADN below the strips, the bottom heads under it
PADN_STRAP = (0.0, 10.0)
BODY_START = 10.0

# ----------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------

# One rppd strip from BODY_START upwards: a head of HEAD at either end,
# GatPoly over heads and body, PolyRes, SalBlock, pSD and EXTBlock as
# Magic reads rppd, and CONT_ROWS rows of contacts on each head.
def draw_strip(drawing, left, width, length):
    right = left + width
    bottom_head = BODY_START - HEAD
    top = BODY_START + length

    drawing.box("GatPoly", left, bottom_head, right, top + HEAD)
    drawing.box("PolyRes", left, BODY_START, right, top)
    drawing.box("SalBlock", left - 0.2, BODY_START, right + 0.2, top)
    drawing.box("pSD", left - 0.3, bottom_head - 0.3, right + 0.3, top + HEAD + 0.3)
    drawing.box("EXTBlock", left - 0.3, bottom_head - 0.3, right + 0.3, top + HEAD + 0.3)

    columns = int((width - 0.4 - CONT) / CONT_PITCH) + 1
    for head in (bottom_head, top):
        drawing.cut_grid("Cont", CONT, left + 0.2, head + 0.2, columns, CONT_ROWS, CONT_PITCH)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(prog="resistor_strips.py")
    parser.add_argument("gds")
    parser.add_argument("--width", type=float, default=30.0)
    parser.add_argument("--strip", type=float, nargs=3, action="append", required=True,
                        metavar=("LEFT", "WIDTH", "LENGTH"))
    parser.add_argument("--padp-strap", type=float, default=10.0)
    parser.add_argument("--padn-inset", type=float, default=0.0)
    return parser.parse_args()


if __name__ == "__main__":
    options = arguments()
    drawing = Drawing("resistor_strips")
    longest = max(length for _, _, length in options.strip)
    strap_bottom = BODY_START + longest + HEAD

    # Straps
    inset = options.padn_inset
    drawing.box("Metal1", inset, PADN_STRAP[0], options.width - inset, PADN_STRAP[1])
    drawing.label("Metal1", "PADN", options.width / 2, sum(PADN_STRAP) / 2)
    drawing.box("Metal1", 0, strap_bottom, options.width, strap_bottom + options.padp_strap)
    drawing.label("Metal1", "PADP", options.width / 2, strap_bottom + options.padp_strap / 2)

    # Strips, each with a Metal1 tab from its top head to the PADP strap
    for left, width, length in options.strip:
        draw_strip(drawing, left, width, length)
        drawing.box("Metal1", left - TAB_MARGIN, BODY_START + length,
                    left + width + TAB_MARGIN, strap_bottom)

    drawing.write(options.gds)
