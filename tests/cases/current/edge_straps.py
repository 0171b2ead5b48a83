# ======================================================================
# edge_straps.py         Labelled straps along a cell, for --through
# ======================================================================

import argparse
import os
import sys

# The drawing module is shared with the fixtures of the other checks
# and lies one folder up.
sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from fixture_drawing import Drawing

# Strap layers
WIRES = ("Metal2", "Metal3", "Metal5", "TopMetal1")

# Cut between two wires: layer, size, pitch
CUTS = {
    ("Metal2", "Metal3"):    ("Via2",    0.19, 0.48),
    ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.84),
}

VIA_COLUMNS = 2

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def strap(value):
    net, layer, bottom, top, inset = (value.split(":") + ["0"])[:5]
    if layer not in WIRES:
        raise argparse.ArgumentTypeError(f"unknown layer {layer}")
    return net, layer, float(bottom), float(top), float(inset)


def arguments():
    parser = argparse.ArgumentParser(prog="edge_straps.py")
    parser.add_argument("gds")
    parser.add_argument("--width", type=float, default=20.0)
    parser.add_argument("--strap", type=strap, action="append", required=True,
                        metavar="NET:LAYER:BOTTOM:TOP[:INSET]")
    return parser.parse_args()


if __name__ == "__main__":
    options = arguments()
    drawing = Drawing("edge_straps")

    # Straps, each labelled at its left end
    for net, layer, bottom, top, inset in options.strap:
        drawing.box(layer, inset, bottom, options.width - inset, top)
        drawing.label(layer, net, inset + 0.5, (bottom + top) / 2)

    # Cuts in the middle of the cell where two straps of one net overlap
    for net, lower, bottom, top, _ in options.strap:
        for other, upper, other_bottom, other_top, _ in options.strap:
            if other != net or (lower, upper) not in CUTS:
                continue
            cut, size, pitch = CUTS[(lower, upper)]
            low, high = max(bottom, other_bottom), min(top, other_top)
            rows = int((high - low - size) / pitch)
            for column in range(VIA_COLUMNS):
                for row in range(rows):
                    x = options.width / 2 + (column - VIA_COLUMNS / 2) * pitch
                    y = low + pitch / 2 + row * pitch
                    drawing.box(cut, x, y, x + size, y + size)

    drawing.write(options.gds)
