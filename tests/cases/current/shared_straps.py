# ======================================================================
# shared_straps.py       Fixture with PADP on two parallel Metal2 straps
# ======================================================================

import sys

import tiny_slice

WIDTH = 24.0
LEFT  = 10.0

# Straps (y in um) and the plate that joins them over the pad column
NARROW = (8.5, 8.75)
WIDE   = (9.6, 10.1)
PLATE  = (8.3, 10.3)
VIA_Y  = 9.08

if __name__ == "__main__":
    options = tiny_slice.arguments([sys.argv[1], "--width", str(WIDTH), "--left", str(LEFT),
                                    "--pad-strap", "0", "--pad-vias", "0"])
    drawing = tiny_slice.draw_slice(options, "shared_straps")

    for bottom, top in (NARROW, WIDE):
        drawing.box("Metal2", 0, bottom, WIDTH, top)
    drawing.box("Metal2", LEFT - 1.0, PLATE[0], LEFT + 1.6, PLATE[1])
    drawing.cut_grid("Via1", tiny_slice.VIA1, LEFT - 0.8, VIA_Y, 6, 1, 0.4)
    drawing.label("Metal2", "PADP", 1.0, sum(WIDE) / 2)
    drawing.write(sys.argv[1])
