# ======================================================================
# fixture_network.py     Unreduced network of set ballast per device
# ======================================================================

import argparse
import sys

import island_slice

NETS  = {"PADP": "label12x", "PADN": "label13x"}
UNIT  = 0.005
OTHER = "label5x"

# ----------------------------------------------------------------------
# One device
# ----------------------------------------------------------------------

# Every finger runs from its drain terminal to the diffusion node of its
# island through fingers x (OHMS - COLUMN), every island's diffusion node
# reaches the strap node over its column through islands x COLUMN, and
# every strap reaches the port through islands x STACK. The drains to the
# straps therefore give OHMS and the drains to the port OHMS + STACK. A
# resistor between two drains is shorted by the report, and one between
# two straps or to the MP drain carries no current. Alternate fingers
# name the drain last, as Magic does for a flipped finger.
class Device:
    def __init__(self, pad, fingers, ohms, column, stack):
        self.net = NETS[pad]
        self.fingers, self.ohms, self.column, self.stack = fingers, ohms, column, stack
        self.nodes, self.resistors, self.devices = [], [], []

    def node(self, name, x, y):
        full = f"{self.net}.{name}" if name else self.net
        self.nodes.append((full, x, y))
        return full

    def resist(self, first, second, ohms):
        self.resistors.append((first, second, ohms))


def build(device, boxes, label, options, pad):
    islands = len(boxes)
    port = device.node("", *label)
    straps = []
    for number, (left, bottom, right, top) in enumerate(boxes, 1):
        centre = (left + right) / 2
        diffusion = device.node(f"n{2 * number}", centre, top - 0.2)
        if pad in options.no_strap and number == 1:
            # The column runs on to a node beyond the island
            strap = device.node(f"n{2 * number + 1}", right + 0.5, (bottom + top) / 2)
        else:
            strap = device.node(f"n{2 * number + 1}", centre, (bottom + top) / 2)
        straps.append(strap)
        device.resist(diffusion, strap, islands * device.column)
        device.resist(strap, port, islands * device.stack)

        for side, x in ((0, left - 0.3), (1, right + 0.3)):
            finger = 2 * number - 1 + side
            if finger > device.fingers:
                continue
            drain = device.node(f"t{finger}", x, top - 0.2)
            terminals = [f'"{pad.lower()}_mid.t{finger}"', f'"{drain}"']
            if finger % 2 == 0:
                terminals.reverse()
            device.devices.append(
                f'device msubckt sg13_hv_nmos {round(x / UNIT)} {round(bottom / UNIT)} '
                f'{round(x / UNIT) + 1} {round(bottom / UNIT) + 1}  "{OTHER}.t1" "label3x.t{finger}" '
                f'240 0 {terminals[0]} 2000 76000,2076 {terminals[1]} 2000 1224000,3224')
            if pad not in options.open:
                device.resist(drain, diffusion, device.fingers * (device.ohms - device.column))

    first_drain, last_drain = f"{device.net}.t1", f"{device.net}.t{device.fingers}"
    if pad in options.open:
        device.resist(first_drain, last_drain, 40.0)
    else:
        device.resist(first_drain, last_drain, 97.5)
    if islands > 1:
        device.resist(straps[0], straps[-1], 0.3)

    # Pull-up drain
    pull_up = device.node("t0", label[0], label[1])
    device.resist(pull_up, port, 2.5)
    device.devices.append(
        f'device msubckt sg13_hv_pmos 0 0 1 1  "label4x.t1" "{pad.lower()}_gp.t1" 120 0 '
        f'"label4x.t2" 2000 1224000,3224 "{pull_up}" 2000 1224000,3224')


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(prog="fixture_network.py",
                                     usage="%(prog)s NETWORK [options] -- [island_slice options]")
    parser.add_argument("network")
    parser.add_argument("--device", nargs=3, action="append", default=[],
                        metavar=("PAD", "FINGERS", "OHMS"))
    parser.add_argument("--column", nargs=2, action="append", default=[],
                        metavar=("PAD", "OHMS"))
    parser.add_argument("--stack", nargs=2, action="append", default=[],
                        metavar=("PAD", "OHMS"))
    parser.add_argument("--open", action="append", default=[], metavar="PAD")
    parser.add_argument("--no-strap", action="append", default=[], metavar="PAD")
    parser.add_argument("--garble", action="store_true")
    parser.add_argument("--no-scale", action="store_true")
    words = sys.argv[1:]
    layout = []
    if "--" in words:
        split = words.index("--")
        words, layout = words[:split], words[split + 1:]
    options = parser.parse_args(words)
    options.layout = island_slice.arguments(["unused.gds"] + layout)
    return options


def point(x, y):
    return f"{round(x / UNIT)} {round(y / UNIT)}"


if __name__ == "__main__":
    options = arguments()
    columns = {pad: float(ohms) for pad, ohms in options.column}
    stacks = {pad: float(ohms) for pad, ohms in options.stack}
    lines = [] if options.no_scale else ["scale 1000 1 0.5"]
    for pad, fingers, ohms in options.device:
        boxes, label = island_slice.half_plan(options.layout, pad)
        device = Device(pad, int(fingers), float(ohms),
                        columns.get(pad, 0.1 * float(ohms)), stacks.get(pad, 0.5))
        build(device, boxes, label, options, pad)
        lines.append(f'killnode "{device.net}#"')
        lines += [f'rnode "{name}" 0 1.5 {point(x, y)} 0' for name, x, y in device.nodes]
        lines += [f'resist "{first}" "{second}" {ohms:.6g}'
                  for first, second, ohms in device.resistors]
        lines += device.devices
    lines += [f'rnode "{OTHER}" 0 1.5 0 0 0', f'rnode "{OTHER}.t1" 0 1.5 10 10 0',
              f'resist "{OTHER}.t1" "{OTHER}" 1.0']
    if options.garble:
        lines.insert(len(lines) // 2, 'resist "label12x.n2" 0.75')
    with open(options.network, "w") as handle:
        handle.write("\n".join(lines) + "\n")
