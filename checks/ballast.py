# ======================================================================
# ballast.py             Ballast report and check of the island drains
# ======================================================================

import functools
import os
import re
import sys
import textwrap
from collections import Counter

import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg
import klayout.db as db

from common import (CheckError, Parser, guarded, need, parse_block, read_layout, region_of,
                    required_block, tech_lines)

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
SALBLOCK = (28, 0)

# Wires from Metal1 up to the pad labels, each with the cut above it
STACK = (
    ((8, 0),   (19, 0)),
    ((10, 0),  (29, 0)),
    ((30, 0),  (49, 0)),
    ((50, 0),  (66, 0)),
    ((67, 0),  (125, 0)),
    ((126, 0), (133, 0)),
    ((134, 0), None),
)
LABEL_DATATYPE = 25

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

# Cnt.a 0.16 um cut plus Cnt.b 0.18 um space
CONT_PITCH_UM  = 0.34
MIN_BALLAST_UM = 1.0
AGREEMENT      = 0.15
PENDING_KEY = "unmet:ballast_agreement"

# ----------------------------------------------------------------------
# Technology file and netlist
# ----------------------------------------------------------------------

VARIANTS = (
    ("low",     "(lrhc),(lrlc)"),
    ("typical", "(),(lvs)"),
    ("high",    "(hrhc),(hrlc)"),
)
SHEET_KEY   = "hvndiffres/active"
CONTACT_KEY = "alldiffcont"

DEVICE       = "MNC"
FINGER_MODEL = "sg13_hv_nmos"
STUDY        = "New Ballasting Layout Schemes to Improve ESD Robustness of I/O"



# ----------------------------------------------------------------------
# Technology file
# ----------------------------------------------------------------------

def read_variants(path):
    """Sheet (ohm/sq) and contact (ohm per cut) values of each variant."""
    lines = tech_lines(path)
    values = {}
    for bound, spec in VARIANTS:
        resist, contact = parse_block(required_block(lines, spec, path), path)
        values[bound] = (need(resist, SHEET_KEY, "resist", spec, path) / 1000.0,
                         need(contact, CONTACT_KEY, "contact", spec, path) / 1000.0)
    return values


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

class Finger:
    def __init__(self, gate, ballast):
        self.gate, self.ballast = gate, ballast
        self.number = 0

    @property
    def width(self):
        return self.gate.height()

    @property
    def length(self):
        return self.ballast.width()


class Island:
    def __init__(self, polygon):
        self.polygon = polygon
        self.box = polygon.bbox()
        self.fingers = []
        self.cuts = []
        self.number = 0

    def ends(self):
        """Lowest and highest end of the island's fingers in y."""
        return (min(finger.gate.bottom for finger in self.fingers),
                max(finger.gate.top for finger in self.fingers))


class Device:
    def __init__(self, cell, pad):
        self.cell, self.pad = cell, pad
        self.islands = []

    @property
    def name(self):
        return f"{DEVICE} of the {self.pad} half"

    @property
    def fingers(self):
        return sorted((finger for island in self.islands for finger in island.fingers),
                      key=lambda finger: finger.gate.left)

    def top(self):
        return max(island.box.top for island in self.islands)


class Gds:
    """Ballasted devices of the one top cell of a GDS."""

    def __init__(self, path):
        self.layout, self.cell = read_layout(path)
        self.dbu = self.layout.dbu
        self.devices = find_devices(self)

    def um(self, value):
        return value * self.dbu

    def region(self, spec):
        return region_of(self.layout, self.cell, spec)

    def label_points(self, name):
        points = []
        for index in self.layout.layer_indexes():
            for shape in self.cell.begin_shapes_rec(index):
                if shape.shape().is_text() and shape.shape().text_string == name:
                    point = shape.trans() * shape.shape().text_pos
                    points.append((self.um(point.x), self.um(point.y)))
        return points


def find_devices(gds):
    islands, silicided = find_islands(gds)

    # Cuts
    cont = gds.region(CONT)
    for island in islands:
        found = cont.overlapping(db.Region(island.polygon)).each()
        island.cuts = sorted((cut.bbox() for cut in found),
                             key=lambda box: (box.center().y, box.center().x))

    # Devices by pad net; an island without cuts joins the device of its row
    nets = pad_nets(gds, silicided)
    devices = {}
    for island in islands:
        if island.cuts:
            pad = island_net(gds, nets, silicided, island)
            devices.setdefault(pad, Device(gds.cell.name, pad)).islands.append(island)
    for island in islands:
        if not island.cuts:
            row_device(gds, devices, island).islands.append(island)

    # Numbering left to right, upper half first
    for device in devices.values():
        device.islands.sort(key=lambda island: island.box.left)
        for number, island in enumerate(device.islands, 1):
            island.number = number
        for number, finger in enumerate(device.fingers, 1):
            finger.number = number
    return sorted(devices.values(), key=lambda device: -device.top())


def find_islands(gds):
    activ = gds.region(ACTIV)
    gates = activ & gds.region(GATPOLY)
    salblock = gds.region(SALBLOCK)
    ballasts = list((activ & salblock).each())
    if not ballasts:
        raise CheckError(f"no ballasted device in {gds.cell.name}: "
                           f"no Activ lies under SalBlock")

    silicided = activ - gates - salblock
    pieces = list(silicided.each())
    gate_pieces = list(gates.each())
    islands = {}
    for ballast in ballasts:
        island, gate = finger_chain(gds, ballast, pieces, gate_pieces)
        if island not in islands:
            islands[island] = Island(pieces[island])
        islands[island].fingers.append(Finger(gate, ballast.bbox()))
    return list(islands.values()), silicided


def finger_chain(gds, ballast, pieces, gate_pieces):
    """Island piece and gate box of the finger of one ballast: gate, drain,
    ballast and island side by side in x."""
    box = ballast.bbox()
    place = f"ballast at x {gds.um(box.center().x):.3f} um, y {gds.um(box.center().y):.3f} um"
    if not ballast.is_box():
        raise CheckError(f"{place} is not a rectangle")

    left = touching(pieces, db.Box(box.left - 1, box.bottom + 1, box.left, box.top - 1))
    right = touching(pieces, db.Box(box.right, box.bottom + 1, box.right + 1, box.top - 1))
    if len(left) != 1 or len(right) != 1:
        raise CheckError(f"{place} does not lie between two pieces of silicided Activ")

    # The drain is the side with a gate beyond it
    sides = []
    for piece, outward in ((left[0], -1), (right[0], 1)):
        outer = pieces[piece].bbox()
        if outward < 0:
            probe = db.Box(outer.left - 1, outer.bottom + 1, outer.left, outer.top - 1)
        else:
            probe = db.Box(outer.right, outer.bottom + 1, outer.right + 1, outer.top - 1)
        found = touching(gate_pieces, probe)
        sides.append((piece, [gate_pieces[k].bbox() for k in found]))
    drains = [side for side in sides if side[1]]
    if len(drains) != 1:
        raise CheckError(f"{place} has a gate beyond {len(drains)} of its two sides, not one")
    gates = drains[0][1]
    if len(gates) != 1:
        raise CheckError(f"the drain beside the {place} meets {len(gates)} gates, not one")
    island = [side[0] for side in sides if not side[1]][0]
    return island, gates[0]


def touching(polygons, probe):
    return [number for number, polygon in enumerate(polygons) if polygon.touches(probe)]


def pad_nets(gds, silicided):
    """Connectivity from the silicided Activ up to the labelled wires."""
    nets = db.LayoutToNetlist(db.RecursiveShapeIterator(gds.layout, gds.cell, []))
    nets.register(silicided, "silicided")
    cont = make_layer(nets, gds, CONT, "cont")
    nets.connect(silicided)
    nets.connect(cont)
    nets.connect(silicided, cont)

    below = cont
    for wire_spec, cut_spec in STACK:
        wire = make_layer(nets, gds, wire_spec, f"wire{wire_spec[0]}")
        nets.connect(wire)
        nets.connect(below, wire)
        label_index = gds.layout.find_layer(wire_spec[0], LABEL_DATATYPE)
        if label_index is not None:
            nets.connect(wire, nets.make_text_layer(label_index, f"label{wire_spec[0]}"))
        if cut_spec is not None:
            below = make_layer(nets, gds, cut_spec, f"cut{cut_spec[0]}")
            nets.connect(below)
            nets.connect(wire, below)
    nets.extract_netlist()
    return nets


def make_layer(nets, gds, spec, name):
    index = gds.layout.find_layer(*spec)
    if index is None:
        index = gds.layout.layer(*spec)
    return nets.make_layer(index, name)


def row_device(gds, devices, island):
    box = island.box
    found = [device for device in devices.values()
             if any(other.box.bottom < box.top and other.box.top > box.bottom
                    for other in device.islands)]
    if len(found) != 1:
        raise CheckError(f"island at x {gds.um(box.center().x):.3f} um, "
                           f"y {gds.um(box.center().y):.3f} um has no contact and "
                           f"{len(found)} devices in its row, not one")
    return found[0]


def island_net(gds, nets, silicided, island):
    point = island.polygon.decompose_convex()[0].bbox().center() \
        if not island.polygon.is_box() else island.box.center()
    place = f"island at x {gds.um(point.x):.3f} um, y {gds.um(point.y):.3f} um"
    net = nets.probe_net(silicided, point)
    if net is None or not net.name:
        raise CheckError(f"{place} reaches no labelled net")
    if "," in net.name:
        raise CheckError(f"{place} reaches a net labelled {net.name}")
    return net.name


# ----------------------------------------------------------------------
# Unreduced network
# ----------------------------------------------------------------------

class Network:
    """Resistors, node places and device terminals of the .res.ext file that
    Magic's extresist writes before ext2spice reduces the network."""

    def __init__(self, path):
        self.path = path
        self.unit = None
        self.places = {}
        self.resistors = []
        self.devices = []
        read_network(self, path)

    def port_net(self, points, pad):
        """Net whose port node lies on a label of the pad. The extraction
        renames its labels, so the net is found by the place of its port."""
        found = sorted({name for name, place in self.places.items()
                        if "." not in name and any(near(place, point) for point in points)})
        if len(found) != 1:
            raise CheckError(f"{len(found)} nets of the unreduced network {self.path} have "
                               f"their port node on a {pad} label, not one")
        return found[0]

    def drains(self, net):
        """Terminal nodes of the fingers on the net"""
        nodes = []
        for model, terminals, line in self.devices:
            if model != FINGER_MODEL:
                continue
            on_net = [node for node in terminals if node_net(node) == net]
            if len(on_net) > 1:
                raise CheckError(f"unreduced network {self.path}, line {line}: a "
                                   f"{FINGER_MODEL} has {len(on_net)} terminals on {net}")
            nodes += on_net
        return nodes

    def net_resistors(self, net):
        return [resistor for resistor in self.resistors if node_net(resistor[0]) == net]


def node_net(node):
    return node.split(".")[0]


def near(place, point):
    return abs(place[0] - point[0]) < 1e-4 and abs(place[1] - point[1]) < 1e-4


QUOTED = re.compile(r'"([^"]*)"')


def read_network(network, path):
    if not os.path.isfile(path):
        raise CheckError(f"no unreduced network at {path}")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"unreduced network {path} is unreadable ({error})")

    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            parse_line(network, words, line, number)
        except (ValueError, IndexError):
            raise CheckError(f"unreduced network {path}, line {number}: unparsed line "
                               f"'{line.strip()[:60]}'")
    if network.unit is None:
        raise CheckError(f"unreduced network {path} has no scale line")
    if not network.resistors:
        raise CheckError(f"unreduced network {path} holds no resistor")

    # Every resistor between two placed nodes of one net
    for first, second, _ in network.resistors:
        for node in (first, second):
            if node not in network.places:
                raise CheckError(f"unreduced network {path}: resistor end {node} has no rnode")
        if node_net(first) != node_net(second):
            raise CheckError(f"unreduced network {path}: a resistor joins {first} and {second}")


def parse_line(network, words, line, number):
    keyword = words[0]
    names = QUOTED.findall(line)
    if keyword == "scale":
        # Third figure: the length unit in centimicrons
        if len(words) != 4 or not float(words[3]) > 0:
            raise ValueError
        network.unit = float(words[3]) / 100.0
    elif keyword == "rnode":
        if len(words) != 7 or len(names) != 1 or network.unit is None:
            raise ValueError
        network.places[names[0]] = (int(words[4]) * network.unit, int(words[5]) * network.unit)
    elif keyword == "resist":
        ohms = float(words[3]) if len(words) == 4 and len(names) == 2 else float("nan")
        if not 0 < ohms < float("inf"):
            raise ValueError
        network.resistors.append((names[0], names[1], ohms))
    elif keyword == "device":
        if len(words) < 8 or len(names) < (4 if words[2] == FINGER_MODEL else 3):
            raise ValueError
        network.devices.append((words[2], names[2:], number))
    elif keyword != "killnode":
        raise ValueError


def two_terminal(resistors, first, second):
    """Resistance between two node sets, each shorted to one node; None when
    no resistor path joins them."""
    index = {node: 0 for node in first}
    index.update({node: 1 for node in second})
    size = 2
    for a, b, _ in resistors:
        for node in (a, b):
            if node not in index:
                index[node] = size
                size += 1

    rows, cols, values = [], [], []
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        if i != j:
            rows += [i, j, i, j]
            cols += [i, j, j, i]
            values += [1.0 / ohms, 1.0 / ohms, -1.0 / ohms, -1.0 / ohms]
    matrix = scipy.sparse.coo_matrix((values, (rows, cols)), shape=(size, size)).tocsr()

    # Only the part joined to the drains is solved
    _, labels = scipy.sparse.csgraph.connected_components(abs(matrix), directed=False)
    if labels[0] != labels[1]:
        return None
    keep = np.flatnonzero((labels == labels[0]) & (np.arange(size) != 1))
    reduced = matrix[keep][:, keep].tocsc()
    current = np.zeros(len(keep))
    current[0] = 1.0
    voltages = np.atleast_1d(scipy.sparse.linalg.spsolve(reduced, current))
    if not np.all(np.isfinite(voltages)):
        raise CheckError("solve failed: node voltages are not finite")
    return float(voltages[0])


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def span(values, unit=None):
    found = sorted(set(values))
    ends = found[:1] + found[-1:] if len(found) > 1 else found
    return " to ".join(unit(value) if unit else str(value) for value in ends)


def count(items, noun):
    return f"{len(items)} {noun}" + ("" if len(items) == 1 else "s")


def single(values, what, device, unit=None):
    if len(set(values)) != 1:
        raise CheckError(f"{device.name} has unequal {what} ({span(values, unit)}), "
                           f"which the formula does not cover; the ballast check names them")
    return values[0]


def measure(gds, device):
    um = lambda value: f"{gds.um(value):.3f} um"
    fingers = device.fingers
    if not all(island.cuts for island in device.islands):
        raise CheckError(f"{device.name} has an island without contacts, which the "
                           f"formula does not cover; the ballast check names it")
    return {
        "width":   gds.um(single([finger.width for finger in fingers],
                                    "finger widths", device, um)),
        "fingers": len(fingers),
        "islands": len(device.islands),
        "cuts":    single([len(island.cuts) for island in device.islands],
                          "contact counts", device),
        "length":  gds.um(single([finger.length for finger in fingers],
                                    "ballast lengths", device, um)),
    }


def ballast_ohms(sizes, sheet, contact):
    return (sheet * sizes["length"] / sizes["width"] / sizes["fingers"]
            + contact / sizes["cuts"] / sizes["islands"])


def report_rows(gds, network, variants):
    rows = []
    for device in gds.devices:
        sizes = measure(gds, device)
        formula = {bound: ballast_ohms(sizes, *variants[bound]) for bound, _ in VARIANTS}
        strap, pad, cause = extracted_ohms(gds, network, device, sizes)
        difference = None if strap is None else (strap - formula["typical"]) / formula["typical"]
        rows.append({"device": device, "sizes": sizes, "formula": formula,
                     "extracted": strap, "pad": pad, "difference": difference, "cause": cause,
                     "agrees": difference is not None and abs(difference) <= AGREEMENT})
    return rows


def extracted_ohms(gds, network, device, sizes):
    """Drains to the island straps, and drains to the pad port, in the
    unreduced network with every other node open. A device without a strap
    node over every island gets no strap figure and the cause."""
    net = network.port_net(gds.label_points(device.pad), device.pad)
    drains = network.drains(net)
    if len(drains) != sizes["fingers"]:
        raise CheckError(f"unreduced network {network.path} holds {len(drains)} "
                           f"{FINGER_MODEL} fingers on {device.pad}, the GDS "
                           f"{sizes['fingers']} fingers of {device.name}")
    resistors = network.net_resistors(net)
    straps, cause = strap_nodes(gds, network, device, resistors, set(drains), net)

    pad = two_terminal(resistors, set(drains), {net})
    strap = two_terminal(resistors, set(drains), straps) if straps else None
    if pad is None or (straps and strap is None):
        raise CheckError(f"unreduced network {network.path} has no resistive path between "
                           f"the drains of {device.name} and its "
                           f"{'port' if pad is None else 'island straps'}")
    return strap, pad, cause


def strap_nodes(gds, network, device, resistors, drains, net):
    """Nodes over the island contact columns on the Metal1 side of the
    contacts. Nodes carry no layer, so the diffusion side of a column is
    told apart as the nodes that the drains reach without crossing any
    column."""
    boxes = [[gds.um(value) for value in (island.box.left, island.box.bottom,
                                          island.box.right, island.box.top)]
             for island in device.islands]
    column = {}
    for node, (x, y) in network.places.items():
        if node_net(node) != net:
            continue
        for number, (left, bottom, right, top) in enumerate(boxes):
            if left <= x <= right and bottom <= y <= top:
                column[node] = number

    neighbours = {}
    for first, second, _ in resistors:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)

    # Drain side
    reached, pending = set(drains), list(drains)
    while pending:
        for other in neighbours.get(pending.pop(), ()):
            if other not in reached and other not in column:
                reached.add(other)
                pending.append(other)
    if net in reached:
        raise CheckError(f"the drains of {device.name} reach its port in the unreduced "
                           f"network {network.path} without passing an island")

    straps = set()
    for island in device.islands:
        nodes = {node for node, number in column.items() if number == island.number - 1}
        diffusion = {node for node in nodes if neighbours.get(node, set()) & reached}
        place = f"island {island.number} of {device.name}"
        if not diffusion:
            raise CheckError(f"{place}: no node of the unreduced network {network.path} "
                               f"over it joins the drains")
        if not nodes - diffusion:
            return None, (f"the network holds no node of the strap over island "
                          f"{island.number}, whose contacts extresist merged in series with "
                          f"the metal beyond it")
        straps |= nodes - diffusion
    return straps, None


TABLE_HEADER = ("cell", "device", "W_finger", "N_fingers", "N_islands", "n_cuts", "S",
                "low", "typical", "high", "strap", "difference", "verdict", "to_pad")


def table_cells(row):
    sizes, formula = row["sizes"], row["formula"]
    return (row["device"].cell, row["device"].name, f"{sizes['width']:.3f}",
            str(sizes["fingers"]), str(sizes["islands"]), str(sizes["cuts"]),
            f"{sizes['length']:.3f}", f"{formula['low']:.3f}", f"{formula['typical']:.3f}",
            f"{formula['high']:.3f}", figure(row["extracted"], "{:.3f}"),
            figure(row["difference"], "{:+.1%}").rstrip("%"), "agrees" if row["agrees"] else "off",
            f"{row['pad']:.3f}")


def aligned(lines):
    widths = [max(len(line[k]) for line in lines) for k in range(len(lines[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in lines]


def print_report(gds, variants, rows):
    print(f"ballast report: cell {gds.cell.name}, {count(rows, 'ballasted device')}")
    print("\n".join(aligned([("variant", "block", SHEET_KEY, CONTACT_KEY)]
                            + [(bound, spec, f"{variants[bound][0]:.3f}",
                                f"{variants[bound][1]:.3f}") for bound, spec in VARIANTS])))
    print("\n".join(aligned([TABLE_HEADER] + [table_cells(row) for row in rows])))
    for row in rows:
        if row["cause"]:
            print(f"no strap figure: {row['device'].name}: {row['cause']}")


def figure(value, form):
    return "none" if value is None else form.format(value)


# Rows without a figure first, then by size of the difference
def ranked(rows):
    return sorted(rows, key=lambda row: -abs(row["difference"])
                  if row["difference"] is not None else -float("inf"))


def miss(row):
    if row["difference"] is None:
        return f"{row['device'].name} of {row['device'].cell} without a strap figure"
    return (f"{row['device'].name} of {row['device'].cell} off by "
            f"{100 * row['difference']:+.1f} percent")


def verdict(rows):
    ordered = ranked(rows)
    off = [row for row in ordered if not row["agrees"]]
    if off:
        return 1, f"ballast report: FAIL ({', '.join(miss(row) for row in off)})"
    worst = ordered[0]
    return 0, (f"ballast report: PASS (worst {worst['device'].name}, "
               f"{100 * worst['difference']:+.1f} percent)")


# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

def rst_table(header, lines):
    table = [header] + lines
    widths = [max(len(line[k]) for line in table) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = lambda line: "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
    return [rule, text(header), rule] + [text(line) for line in lines] + [rule]


def write_document(options, variants, rows, status):
    ordered = ranked(rows)
    worst = ordered[0]
    if status == 0:
        result = (f"Every device agrees with the extraction within {100 * AGREEMENT:.0f} "
                  f"percent; the largest difference is "
                  f"{100 * worst['difference']:+.1f} percent, in {worst['device'].name}.")
    else:
        off = ", ".join(f"{row['device'].cell} ({row['device'].name})"
                        for row in ordered if not row["agrees"] and row["difference"] is not None)
        bare = [row for row in ordered if row["difference"] is None]
        result = (f"The island-strap figure differs by more than {100 * AGREEMENT:.0f} percent "
                  f"for {off}." if off else "")
        for row in bare:
            result += (f" {row['device'].cell} ({row['device'].name}) has no island-strap "
                       f"figure: {row['cause']}.")
        result = result.strip()
        if options.pending:
            result += f" The miss stands in signoff/pending: {pending_reason(options.pending)}"

    title = "Drain ballast of the ballasted slices and range variants"
    header = ("Cell", "Device", "W_finger", "N_fingers", "N_islands", "n_cuts", "S",
              "Low", "Typical", "High", "Island strap", "Difference (%)", "Verdict",
              "To the pad")

    # Text
    lines = [title, "=" * len(title), ""]
    sources = ", ".join(f"{gds} with {network}"
                        for gds, network in zip(options.pairs[0::2], options.pairs[1::2]))
    lines += paragraph(
        f"Generated by checks/ballast.py report on {options.date} at commit "
        f"{options.commit}, from the GDS and the unreduced resistor networks of signoff's "
        f"RC extraction {sources}, and the technology file {options.tech}. A change made "
        f"here is lost at the next run.")
    lines += paragraph(
        "Each ballasted MNC finger reaches its pad through a strip of unsalicided N+ "
        "diffusion, the ballast, into a silicided island that it shares with its "
        "neighbour finger, and one contact column joins the island to its Metal1 strap. "
        f"Section 5.3.2 of \"{STUDY}\" gives the resistance between the drains of a "
        "device and its island straps as")
    lines += ["::", "",
              "    R_ballast = Rsh x S / W_finger / N_fingers + R_cont / n_cuts / N_islands",
              ""]
    lines += paragraph(
        "with S the ballast length, Rsh the sheet resistance of the ballast and R_cont "
        "the resistance of one diffusion contact. The study's example of 3.88 ohm, for "
        "a 0.35 um process with an 800 ohm/sq N-well ballast, is quoted for scale and "
        "not compared.")

    # Values
    lines += ["Sheet and contact values", "-" * 24, ""]
    lines += paragraph(
        "Rsh and R_cont come from the three variant blocks of the technology file, "
        "which carry the values of the SG13G2 Process Specification, section 2.13.")
    lines += rst_table(("Bound", "Variants", "Rsh (ohm/sq)", "R_cont (ohm per cut)"),
                       [(bound, f"``{spec}``", f"{variants[bound][0]:.1f}",
                         f"{variants[bound][1]:.1f}") for bound, spec in VARIANTS])
    lines += [""]

    # Contact column
    lines += ["Contact column in the extraction", "-" * 32, ""]
    lines += paragraph(
        "Magic reads every cut of an island column as a contact area of its own, and "
        "extresist gives each one resistor of R_cont between the diffusion and Metal1 at "
        "the cut's centre. The silicided island has no sheet resistance in the technology "
        "file, so the cuts act in parallel and Magic's contact term is the formula's "
        "R_cont / n_cuts. The Metal1 strap holds no junction of its own, so extresist "
        "merges it with the contacts and the Via1 column above into one resistor, and "
        "the first node on the metal side of a column lies above Via1. The island-strap "
        "figure therefore also holds each island's Via1 column (9 ohm per cut at the "
        "typical variant) and the spread along its Metal1 strap, which the formula "
        "leaves out.")

    # Devices
    lines += ["Devices", "-" * 7, ""]
    lines += paragraph(
        "Lengths are in um and resistances in ohm. The island-strap figure is the "
        "resistance of the unreduced network between all drain terminals of the device, "
        "joined into one node, and the metal-side nodes over all its island columns, "
        "joined into another, with every other node open. Low, Typical and High are "
        "R_ballast with the values of each block. Only the typical value is compared "
        f"with the island-strap figure, within {100 * AGREEMENT:.0f} percent, and the low "
        "and high values bound the process. Each half is a row of its own.")
    lines += paragraph(
        "The figure to the pad is the resistance from the same drains to the port node "
        "of the pad net, which lies on the TopMetal1 pad strap. It adds the via stacks of "
        "the islands and the trunk to the strap, is printed for information and is not "
        "judged.")
    lines += rst_table(header, [table_cells(row) for row in rows])
    lines += [""] + paragraph(result)

    try:
        with open(options.doc, "w") as handle:
            handle.write("\n".join(lines[:-1]) + "\n")
    except OSError as error:
        raise CheckError(f"cannot write {options.doc} ({error})")


def pending_reason(path):
    """Reason of the unmet:ballast_agreement row of the pending list"""
    try:
        with open(path) as handle:
            for line in handle:
                key, _, reason = line.strip().partition(" ")
                if key == PENDING_KEY and reason.strip():
                    return reason.strip().rstrip(".") + "."
    except OSError as error:
        raise CheckError(f"cannot read {path} ({error})")
    raise CheckError(f"{path} holds no {PENDING_KEY} row with a reason")


# A miss stands in the pending list only where its row names the cell
def unnamed_misses(rows, reason):
    named = set(re.findall(r"\b\w+\b", reason))
    unnamed = sorted({row["device"].cell for row in rows
                      if not row["agrees"] and row["device"].cell not in named})
    if unnamed:
        raise CheckError(f"the {PENDING_KEY} row does not name {', '.join(unnamed)}, "
                         f"which miss")


def paragraph(text):
    return textwrap.wrap(text, width=79, break_on_hyphens=False) + [""]


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def column_failures(gds, device, island):
    um = gds.um
    pitch = round(CONT_PITCH_UM / gds.dbu)
    place = f"island {island.number} at x {um(island.box.center().x):.3f} um"
    cuts = island.cuts
    if not cuts:
        return [(device, place, "no contact")]

    # Steps along the column
    failures = []
    for lower, upper in zip(cuts, cuts[1:]):
        step = upper.center().y - lower.center().y
        if step > pitch:
            failures.append((device, place,
                             f"gap of {um(step):.3f} um between the cuts at y "
                             f"{um(lower.center().y):.3f} and {um(upper.center().y):.3f} um, "
                             f"over the {CONT_PITCH_UM:.3f} um pitch"))

    # Finger ends
    bottom, top = island.ends()
    for end, distance in ((bottom, cuts[0].bottom - bottom), (top, top - cuts[-1].top)):
        if distance > pitch:
            failures.append((device, place,
                             f"the end cut lies {um(distance):.3f} um from the finger end "
                             f"at y {um(end):.3f} um, over the {CONT_PITCH_UM:.3f} um pitch"))
    return failures


def length_failures(gds, device):
    um = gds.um
    minimum = round(MIN_BALLAST_UM / gds.dbu)
    fingers = device.fingers
    failures = []
    for finger in fingers:
        if finger.length < minimum:
            failures.append((device, finger_place(gds, finger),
                             f"ballast {um(finger.length):.3f} um, under the "
                             f"{MIN_BALLAST_UM:.3f} um minimum"))

    # Equal lengths, against the most common one
    counts = Counter(finger.length for finger in fingers)
    common, _ = max(counts.items(), key=lambda item: (item[1], item[0]))
    for finger in fingers:
        if finger.length != common:
            failures.append((device, finger_place(gds, finger),
                             f"ballast {um(finger.length):.3f} um, the device's other "
                             f"fingers {um(common):.3f} um"))
    return failures


def finger_place(gds, finger):
    return f"finger {finger.number} at x {gds.um(finger.gate.center().x):.3f} um"


def print_devices(gds):
    um = lambda value: f"{gds.um(value):.3f}"
    for device in gds.devices:
        print(f"device: {device.cell}, {device.name}, {count(device.fingers, 'finger')}, "
              f"{count(device.islands, 'island')}, ballast "
              f"{span([finger.length for finger in device.fingers], um)} um, "
              f"{span([len(island.cuts) for island in device.islands])} cuts per island")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def arguments():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    tech = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")
    parser = Parser(prog="checks/ballast.py", check_name="ballast",
                    description="Ballast report and check of the bdrv island drains")
    tools = parser.add_subparsers(dest="tool", required=True,
                                  parser_class=functools.partial(Parser, check_name="ballast"))

    report = tools.add_parser("report", help="R_ballast against the RC extraction")
    report.add_argument("pairs", nargs="+", metavar="GDS NETWORK",
                        help="flat slice GDS and the unreduced network of its RC extraction "
                             "(rc/flat.res.ext of the cell in signoff extract's --out "
                             "folder), for one or more cells")
    report.add_argument("--tech", metavar="FILE", default=tech,
                        help="Magic extraction file of the kit")
    report.add_argument("--doc", metavar="FILE", help="reStructuredText report to write")
    report.add_argument("--date", help="date of the run, for the document")
    report.add_argument("--commit", help="commit of the run, for the document")
    report.add_argument("--pending", metavar="FILE",
                        help="pending list whose unmet:ballast_agreement row the document quotes")

    check = tools.add_parser("check", help="contact columns and ballast lengths of the GDS")
    check.add_argument("gds", help="flat slice GDS")

    options = parser.parse_args()
    if options.tool == "report":
        if len(options.pairs) % 2:
            parser.error("each GDS needs its unreduced network")
        if options.doc and not (options.date and options.commit):
            parser.error("--doc needs --date and --commit")
    return options


def run_report(options):
    variants = read_variants(options.tech)
    rows = []
    for gds_path, network_path in zip(options.pairs[0::2], options.pairs[1::2]):
        gds = Gds(gds_path)
        network = Network(network_path)
        cell_rows = report_rows(gds, network, variants)
        print_report(gds, variants, cell_rows)
        rows += cell_rows
    status, line = verdict(rows)
    if status == 1 and options.pending:
        unnamed_misses(rows, pending_reason(options.pending))
    if options.doc:
        write_document(options, variants, rows, status)
        print(f"ballast report: wrote {options.doc}")
    print(line)
    return status


def run_check(options):
    gds = Gds(options.gds)
    islands = [island for device in gds.devices for island in device.islands]
    print(f"ballast check: cell {gds.cell.name}, {count(gds.devices, 'ballasted device')}, "
          f"{count(islands, 'island')}")
    print_devices(gds)

    failures = []
    for device in gds.devices:
        for island in device.islands:
            failures += column_failures(gds, device, island)
        failures += length_failures(gds, device)
    for device, place, problem in failures:
        print(f"failure: {device.cell}, {device.name}, {place}: {problem}")
    if failures:
        print(f"ballast check: FAIL ({count(failures, 'failure')})")
        return 1
    print("ballast check: PASS")
    return 0


def main():
    options = arguments()
    action = run_report if options.tool == "report" else run_check
    return guarded(f"ballast {options.tool}", options.tool, action, options)


if __name__ == "__main__":
    sys.exit(main())
