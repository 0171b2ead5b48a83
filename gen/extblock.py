# ======================================================================
# extblock.py            EXTBlock over the rppd resistors of a GDS
# ======================================================================

import sys

import klayout.db as db

GATPOLY  = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM  = 0.18


# Magic writes no EXTBlock for rppd, which the kit's LVS needs to see the
# device. As the kit's cifout rules draw it: the resistor's poly grown by
# 0.18 um.
def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    polyres = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged()
    if polyres.is_empty():
        print(f"extblock: {path} holds no resistor")
        return 0
    gatpoly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    resistor = (gatpoly.interacting(polyres) + polyres).merged()
    grow = round(GROW_UM / layout.dbu)
    top.shapes(layout.layer(*EXTBLOCK)).insert(resistor.sized(grow).merged())
    layout.write(path)
    print(f"extblock: {path}, {polyres.count()} resistors")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: extblock.py GDS")
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
