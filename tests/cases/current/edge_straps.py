# ======================================================================
# edge_straps.py         Labelled straps along a cell, for --through
# ======================================================================

import argparse

import klayout.db as db

# Wire: drawing layer, label layer
WIRES = {
    "Metal2":    ((10, 0),  (10, 25)),
    "Metal3":    ((30, 0),  (30, 25)),
    "Metal5":    ((67, 0),  (67, 25)),
    "TopMetal1": ((126, 0), (126, 25)),
}

# Cut between two wires: layer, size, pitch
CUTS = {
    ("Metal2", "Metal3"):    ((29, 0),  0.19, 0.48),
    ("Metal5", "TopMetal1"): ((125, 0), 0.42, 0.84),
}

VIA_COLUMNS = 2

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------


class Drawing:
    """One flat cell drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, spec, x0, y0, x1, y1):
        index = self.layout.layer(*spec)
        self.cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def label(self, spec, text, x, y):
        index = self.layout.layer(*spec)
        self.cell.shapes(index).insert(db.DText(text, x, y))

    def write(self, path):
        self.layout.write(path)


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
        drawing.box(WIRES[layer][0], inset, bottom, options.width - inset, top)
        drawing.label(WIRES[layer][1], net, inset + 0.5, (bottom + top) / 2)

    # Cuts in the middle of the cell where two straps of one net overlap
    for net, lower, bottom, top, _ in options.strap:
        for other, upper, other_bottom, other_top, _ in options.strap:
            if other != net or (lower, upper) not in CUTS:
                continue
            spec, size, pitch = CUTS[(lower, upper)]
            low, high = max(bottom, other_bottom), min(top, other_top)
            rows = int((high - low - size) / pitch)
            for column in range(VIA_COLUMNS):
                for row in range(rows):
                    x = options.width / 2 + (column - VIA_COLUMNS / 2) * pitch
                    y = low + pitch / 2 + row * pitch
                    drawing.box(spec, x, y, x + size, y + size)

    drawing.write(options.gds)
