# ======================================================================
# fixture_drawing.py     Flat GDS cells of the check fixtures
# ======================================================================

import klayout.db as db

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSDBlock":   (7, 21),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "SalBlock":   (28, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "PWellBlock": (46, 21),
    "Metal5":     (67, 0),
    "EXTBlock":   (111, 0),
    "TopVia1":    (125, 0),
    "TopMetal1":  (126, 0),
    "PolyRes":    (128, 0),
}
LABEL_DATATYPE = 25


class Drawing:
    """One flat cell drawn in um; with mirror set, y is drawn negated, so
    that a PADN half comes out below y 0."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.mirror = False

    def box(self, layer, x0, y0, x1, y1):
        if self.mirror:
            y0, y1 = -y1, -y0
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def label(self, wire, text, x, y):
        if self.mirror:
            y = -y
        index = self.layout.layer(LAYERS[wire][0], LABEL_DATATYPE)
        self.cell.shapes(index).insert(db.DText(text, x, y))

    def cut_grid(self, layer, size, x0, y0, columns, rows, pitch):
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def write(self, path):
        self.layout.write(path)
