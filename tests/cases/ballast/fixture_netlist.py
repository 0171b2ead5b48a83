# ======================================================================
# fixture_netlist.py     Netlist of set ballast resistance per device
# ======================================================================

import argparse

PORTS = "D PADP PADN VBIAS IOVDD IOVSS VDD VSS"

# ----------------------------------------------------------------------
# One device
# ----------------------------------------------------------------------

# Every finger runs from its drain node to its island node through
# fingers x OHMS, so the fingers in parallel give OHMS, and every island
# reaches the port through STACK x islands. A resistor between two drains
# is shorted by the report, and one between two islands or to the MP
# drain carries no current, so none of them changes the figure. Alternate
# fingers name the drain last, as Magic does for a flipped finger.
def device_cards(pad, fingers, ohms, is_open, stack):
    mid = f"{pad.lower()}_mid"
    lines = []
    for finger in range(1, fingers + 1):
        drain = f"{pad}__d{finger}"
        channel = f"{drain} VBIAS {mid}" if finger % 2 else f"{mid} VBIAS {drain}"
        lines.append(f"X{pad}{finger} {channel} IOVSS sg13_hv_nmos w=2u l=0.6u")

    islands = (fingers + 1) // 2
    if is_open:
        lines.append(f"R{pad}open {pad}__d1 {pad}__d2 40.0")
    else:
        for finger in range(1, fingers + 1):
            island = (finger + 1) // 2
            lines.append(f"R{pad}b{finger} {pad}__d{finger} {pad}__i{island} "
                         f"{fingers * ohms:.6g}")
        lines.append(f"R{pad}dd {pad}__d1 {pad}__d{fingers} 97.5")
    for island in range(1, islands + 1):
        lines.append(f"R{pad}s{island} {pad}__i{island} {pad} {max(stack * islands, 1e-6):.6g}")
    if islands > 1:
        lines.append(f"R{pad}ii {pad}__i1 {pad}__i{islands} 0.3")

    # Pull-up drain and a capacitor on the pad net
    lines.append(f"X{pad}mp {pad}__p1 {pad.lower()}_gp IOVDD IOVDD sg13_hv_pmos w=10u l=0.6u")
    lines.append(f"R{pad}p {pad}__p1 {pad} 2.5")
    lines.append(f"C{pad} {pad}__i1 IOVSS 1.5e-15")
    return lines


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(prog="fixture_netlist.py")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="ballast_fixture")
    parser.add_argument("--device", nargs=3, action="append", default=[],
                        metavar=("PAD", "FINGERS", "OHMS"))
    parser.add_argument("--open", action="append", default=[], metavar="PAD")
    parser.add_argument("--stack", nargs=2, action="append", default=[],
                        metavar=("PAD", "OHMS"))
    return parser.parse_args()


if __name__ == "__main__":
    options = arguments()
    lines = [f"* {options.cell}, fixture netlist of the ballast report",
             f".subckt {options.cell} {PORTS}"]
    stacks = {pad: float(ohms) for pad, ohms in options.stack}
    for pad, fingers, ohms in options.device:
        lines += device_cards(pad, int(fingers), float(ohms), pad in options.open,
                              stacks.get(pad, 0.0))
    lines += ["R_other IOVSS__a1 IOVSS 1.0",
              f".ends {options.cell}", ""]
    with open(options.netlist, "w") as handle:
        handle.write("\n".join(lines))
