# ======================================================================
# standin.py             Slice stand-in of ideal switches
# ======================================================================

import argparse

PORTS = "D PADP PADN VBIAS IOVDD IOVSS VDD VSS"


def netlist(cell, up_ohms, down_ohms, swapped):
    true, complement = ("PADN", "PADP") if swapped else ("PADP", "PADN")

    # Each pad has a pull-up and a pull-down switch, driven by D and by
    # its complement VDD - D
    return "\n".join([
        f"* {cell} stand-in, pull-up {up_ohms:g} ohm, pull-down {down_ohms:g} ohm",
        f".subckt {cell} {PORTS}",
        f"SUPTRUE  IOVDD  {true}   D    VSS  pullup",
        f"SDNTRUE  {true}   IOVSS  VDD  D    pulldown",
        f"SUPCOMP  IOVDD  {complement}   VDD  D    pullup",
        f"SDNCOMP  {complement}   IOVSS  D    VSS  pulldown",
        f".model pullup   sw vt=0.6 vh=0 ron={up_ohms:g} roff=1e9",
        f".model pulldown sw vt=0.6 vh=0 ron={down_ohms:g} roff=1e9",
        ".ends",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description="Write a slice stand-in of ideal switches.")
    parser.add_argument("output")
    parser.add_argument("--cell", default="bdrv_slice_typeb")
    parser.add_argument("--up", type=float, default=110.0, help="pull-up on-resistance (ohm)")
    parser.add_argument("--down", type=float, default=90.0, help="pull-down on-resistance (ohm)")
    parser.add_argument("--swapped", action="store_true", help="PADP pulled down with D high")
    options = parser.parse_args()
    with open(options.output, "w") as handle:
        handle.write(netlist(options.cell, options.up, options.down, options.swapped))


if __name__ == "__main__":
    main()
