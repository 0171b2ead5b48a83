# ======================================================================
# slice_lef.py           Slice-like LEF fixture of the rail check
# ======================================================================

import argparse
from decimal import Decimal

WIDTH      = Decimal("39.84")
HEIGHT     = Decimal("121.14")
RAIL_WIDTH = Decimal("1.0")
GAP        = Decimal("0.71")
MARGIN     = Decimal("2.68")

HEADER = """VERSION 5.7 ;
  NOWIREEXTENSIONATPIN ON ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
"""


def um(value):
    value = Decimal(value)
    if value == value.quantize(Decimal("0.001")):
        return f"{value:.3f}"
    return format(value.normalize(), "f")


def rect(*values):
    return f"        RECT {' '.join(um(value) for value in values)} ;\n"


def port(layer, *rects):
    return ("    PORT\n"
            f"      LAYER {layer} ;\n"
            + "".join(rect(*values) for values in rects)
            + "    END\n")


def pin(name, direction, use, ports, extra=""):
    return (f"  PIN {name}\n"
            f"    DIRECTION {direction} ;\n"
            f"    USE {use} ;\n"
            + extra + "".join(ports)
            + f"  END {name}\n")


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("--name", default="bdrv_slice_plain")
    parser.add_argument("--size", nargs=2, type=Decimal, default=(WIDTH, HEIGHT),
                        metavar=("W", "H"))
    parser.add_argument("--rail", nargs=4, type=Decimal, metavar=("X0", "Y0", "X1", "Y1"),
                        help="VBIAS rectangle; full width on the centre track by default")
    parser.add_argument("--extra-rail", nargs=4, type=Decimal,
                        metavar=("X0", "Y0", "X1", "Y1"))
    parser.add_argument("--rail-layer", default="Metal4")
    parser.add_argument("--rail-line", nargs="+", metavar="WORD",
                        help="extra line in the VBIAS pin")
    parser.add_argument("--strap", nargs=3, action="append", default=[],
                        metavar=("NET", "Y0", "Y1"),
                        help="TopMetal1 pin strap of the full width")
    parser.add_argument("--strap-span", nargs=2, type=Decimal, metavar=("X0", "X1"),
                        help="x span of every --strap; the full width by default")
    parser.add_argument("--origin", nargs=2, default=("0.000", "0.000"))
    parser.add_argument("--no-rail", action="store_true")
    parser.add_argument("--no-size", action="store_true")
    parser.add_argument("--no-macro", action="store_true")
    parser.add_argument("--truncate", action="store_true",
                        help="stop after the obstructions, before END of the macro")
    parser.add_argument("--binary", action="store_true",
                        help="write bytes that are no text")
    return parser.parse_args()


def main():
    options = arguments()
    if options.binary:
        with open(options.output, "wb") as handle:
            handle.write(bytes(range(128, 256)) * 4)
        return

    width, height = options.size
    middle = height / 2
    rail = options.rail or (0, middle - RAIL_WIDTH / 2, width, middle + RAIL_WIDTH / 2)
    rails = [rail] + ([options.extra_rail] if options.extra_rail else [])

    # Pins
    pins = pin("D", "INPUT", "SIGNAL", [port("Metal2", ("0.6", 0, "1.6", "0.6"))])
    if not options.no_rail:
        extra = "    ANTENNAGATEAREA 72.000000 ;\n"
        if options.rail_line:
            extra += f"    {' '.join(options.rail_line)}\n"
        pins += pin("VBIAS", "INPUT", "SIGNAL", [port(options.rail_layer, *rails)], extra)
    pins += pin("IOVDD", "INOUT", "POWER",
                [port("TopMetal1", (0, 0, width, 4)),
                 port("TopMetal1", (0, height - 4, width, height))])
    x0, x1 = options.strap_span or (0, width)
    for net, y0, y1 in options.strap:
        pins += pin(net, "INOUT", "SIGNAL", [port("TopMetal1", (x0, y0, x1, y1))])

    # Obstructions
    obstructions = ("  OBS\n"
                    "      LAYER Metal4 ;\n"
                    + rect("0.6", middle + GAP, width - MARGIN, height - 1)
                    + rect("0.6", 0, width - MARGIN, middle - GAP)
                    + "  END\n")

    # Macro
    text = HEADER
    if not options.no_macro:
        text += (f"MACRO {options.name}\n"
                 "  CLASS BLOCK ;\n"
                 f"  FOREIGN {options.name} ;\n"
                 f"  ORIGIN {options.origin[0]} {options.origin[1]} ;\n")
        if not options.no_size:
            text += f"  SIZE {um(width)} BY {um(height)} ;\n"
        text += pins + obstructions
        if not options.truncate:
            text += f"END {options.name}\n"
    if not options.truncate:
        text += "END LIBRARY\n"

    with open(options.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
