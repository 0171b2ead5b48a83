# ======================================================================
# current.py             DC current check of slices, cells and rows
# ======================================================================

import argparse
import math
import os
import sys
from collections import defaultdict

import numpy as np
import scipy.sparse
import scipy.sparse.linalg
import klayout.db as db

from common import (CheckError, Parser, guarded, need, parse_block, read_layout, region_of,
                    required_block, tech_lines, variant_block)

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

# SG13G2 Process Specification, section 2.15: DC current for a lifetime
# of 11 years at 105 C. A wire up to the bound width carries the fixed
# current, a wider one the current per um of its width.
METAL1_LIMIT    = {"fixed": 0.36, "bound": 0.36, "per_um": 1.0}
METAL2_5_LIMIT  = {"fixed": 0.6,  "bound": 0.3,  "per_um": 2.0}
TOPMETAL1_LIMIT = {"fixed": None, "bound": 0.0,  "per_um": 15.0}
TOPMETAL2_LIMIT = {"fixed": None, "bound": 0.0,  "per_um": 16.0}
CONT_LIMIT      = 0.3
VIA1_4_LIMIT    = 0.4
TOPVIA1_LIMIT   = 1.4
TOPVIA2_LIMIT   = 10.0

# SG13G2 Process Specification, section 2.8: DC current of an rppd body
# per um of its width across the flow
RPPD_LIMIT_PER_UM = 1.2

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

# Wires: GDS layer, resistance of the extraction file, limit
WIRES = {
    "Activ":     ((1, 0),   None,             None),
    "Metal1":    ((8, 0),   "(allm1)/metal1", METAL1_LIMIT),
    "Metal2":    ((10, 0),  "(allm2)/metal2", METAL2_5_LIMIT),
    "Metal3":    ((30, 0),  "(allm3)/metal3", METAL2_5_LIMIT),
    "Metal4":    ((50, 0),  "(allm4)/metal4", METAL2_5_LIMIT),
    "Metal5":    ((67, 0),  "(allm5)/metal5", METAL2_5_LIMIT),
    "TopMetal1": ((126, 0), "(allm6)/metal6", TOPMETAL1_LIMIT),
    "TopMetal2": ((134, 0), "(allm7)/metal7", TOPMETAL2_LIMIT),
}

# Cuts: GDS layer, wire below, wire above, contact of the extraction
# file, limit per cut
CUTS = {
    "Cont":    ((6, 0),   "Activ",     "Metal1",    "alldiffcont", CONT_LIMIT),
    "Via1":    ((19, 0),  "Metal1",    "Metal2",    "via1",        VIA1_4_LIMIT),
    "Via2":    ((29, 0),  "Metal2",    "Metal3",    "via2",        VIA1_4_LIMIT),
    "Via3":    ((49, 0),  "Metal3",    "Metal4",    "via3",        VIA1_4_LIMIT),
    "Via4":    ((66, 0),  "Metal4",    "Metal5",    "via4",        VIA1_4_LIMIT),
    "TopVia1": ((125, 0), "Metal5",    "TopMetal1", "via5",        TOPVIA1_LIMIT),
    "TopVia2": ((133, 0), "TopMetal1", "TopMetal2", "via6",        TOPVIA2_LIMIT),
}

GATPOLY        = (5, 0)
NSD            = (7, 0)
PSD            = (14, 0)
SALBLOCK       = (28, 0)
NWELL          = (31, 0)
EXTBLOCK       = (111, 0)
POLYRES        = (128, 0)
LABEL_DATATYPE = 25
BALLAST_KEY    = "hvndiffres/active"

# rppd bodies lie in the GatPoly plane and touch their heads there
PLANES = {"rppd": "GatPoly"}

# The extraction file gives plain poly no sheet value. rppd heads are
# salicided like rsil, so the rsil figure stands in for them; it only
# sets how the current spreads along a head.
RPPD_KEY         = "pres/active"
HEAD_KEY         = "nres/active"
POLY_CONTACT_KEY = "pc"

# The extraction file treats silicided diffusion as a device terminal
# and gives it no sheet value, so the usual silicided figure of about
# 8 ohm/sq stands in. Diffusion has no limit of its own; the value only
# sets how a finger's current spreads over its contacts.
SILICIDED_ACTIV_OHMS = 8.0

SUPPLIES = ("IOVDD", "IOVSS")
PADS     = ("PADP", "PADN")

# States of D: the half whose MP conducts, the half whose MNC and MNS do
STATES = {"high": ("PADP", "PADN"), "low": ("PADN", "PADP")}

DEFAULT_CURRENT = 18.0
SEGMENT_MIN_UM  = 0.5
ARRAY_GAP_UM    = 0.5
GRID_UM         = 1.0
TABLE_ROWS      = 10
TYPICAL_VARIANT = "(),(lvs)"
SHARED_VARIANT  = "*"


# ----------------------------------------------------------------------
# Technology file
# ----------------------------------------------------------------------

def read_tech(path, poly=False):
    lines = tech_lines(path)
    resist, contact = parse_block(required_block(lines, TYPICAL_VARIANT, path), path)

    sheets = {name: need(resist, key, "resist", TYPICAL_VARIANT, path) / 1000.0
              for name, (_, key, _) in WIRES.items() if key is not None}
    sheets["Activ"] = SILICIDED_ACTIV_OHMS
    sheets["Ballast"] = need(resist, BALLAST_KEY, "resist", TYPICAL_VARIANT, path) / 1000.0
    cut_ohms = {name: need(contact, spec[3], "contact", TYPICAL_VARIANT, path) / 1000.0
                for name, spec in CUTS.items()}

    # Poly of the path mode. The kit gives its resistor sheets in the
    # 'variants *' block, which Magic applies to every variant.
    if poly:
        shared = variant_block(lines, SHARED_VARIANT)
        shared_resist = parse_block(shared, path, allow_none=True)[0] if shared else {}
        for name, key in (("rppd", RPPD_KEY), ("GatPoly", HEAD_KEY)):
            value = resist.get(key, shared_resist.get(key))
            if value is None:
                raise CheckError(f"technology file {path} gives no 'resist {key}' in its "
                                 f"variants {TYPICAL_VARIANT} block nor in its "
                                 f"variants {SHARED_VARIANT} block")
            sheets[name] = value / 1000.0
        cut_ohms["PolyCont"] = need(contact, POLY_CONTACT_KEY, "contact", TYPICAL_VARIANT,
                                    path) / 1000.0
    return sheets, cut_ohms


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def labels_of(layout, cell):
    labels = []
    for name, ((number, _), _, _) in WIRES.items():
        index = layout.find_layer(number, LABEL_DATATYPE)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text
                point = shapes.trans() * text.trans.disp
                labels.append((name, point.x, point.y, text.string))
            shapes.next()
    return labels


def box_tuple(box):
    return (box.left, box.bottom, box.right, box.top)


# ----------------------------------------------------------------------
# Mesh
# ----------------------------------------------------------------------

class Mesh:
    """Segments of every wire, resistors between touching segments, and cuts."""

    def __init__(self):
        self.boxes, self.layer, self.sheet, self.polygon, self.piece = [], [], [], [], []
        self.pieces = 0
        self.polygons = 0

    def add_region(self, layer, region, sheet, min_segment):
        for polygon in region.each():
            for piece in polygon.decompose_convex(db.Polygon.PO_any):
                if not piece.is_box():
                    raise CheckError(f"{layer} shape at {piece.bbox()} is not Manhattan")
                for box in split_box(piece.bbox(), min_segment):
                    self.boxes.append(box)
                    self.layer.append(layer)
                    self.sheet.append(sheet)
                    self.polygon.append(self.polygons)
                    self.piece.append(self.pieces)
                self.pieces += 1
            self.polygons += 1

    def freeze(self, pairs, cuts):
        self.boxes = np.array(self.boxes, dtype=np.int64).reshape(-1, 4)
        self.layer = np.array(self.layer)
        self.sheet = np.array(self.sheet)
        self.polygon = np.array(self.polygon)
        self.piece = np.array(self.piece)

        # Resistors
        self.first = np.array([pair[0] for pair in pairs], dtype=np.int64)
        self.second = np.array([pair[1] for pair in pairs], dtype=np.int64)
        self.length = np.array([pair[2] for pair in pairs], dtype=float)
        self.line = np.array([pair[3] for pair in pairs], dtype=np.int64).reshape(-1, 4)
        self.axis = np.array([pair[4] for pair in pairs], dtype=np.int64)
        ohms = (self.sheet[self.first] * extent(self.boxes[self.first], self.axis)
                + self.sheet[self.second] * extent(self.boxes[self.second], self.axis)) \
            / 2.0 / self.length
        self.conductance = 1.0 / ohms

        # Cuts
        self.cut_layer = np.array([cut[0] for cut in cuts])
        self.lower = np.array([cut[1] for cut in cuts], dtype=np.int64)
        self.upper = np.array([cut[2] for cut in cuts], dtype=np.int64)
        self.cut_conductance = np.array([cut[3] for cut in cuts], dtype=float)
        self.cut_box = np.array([cut[4] for cut in cuts], dtype=np.int64).reshape(-1, 4)


def extent(boxes, axis):
    """Size of each box along the axis (0 for x, 1 for y)."""
    return np.where(axis == 0, boxes[:, 2] - boxes[:, 0], boxes[:, 3] - boxes[:, 1])


def split_box(box, min_segment):
    width, height = box.width(), box.height()
    long_side = max(width, height)
    count = max(1, math.ceil(long_side / max(min(width, height), min_segment)))
    steps = [round(k * long_side / count) for k in range(count + 1)]
    if width >= height:
        return [(box.left + steps[k], box.bottom, box.left + steps[k + 1], box.top)
                for k in range(count)]
    return [(box.left, box.bottom + steps[k], box.right, box.bottom + steps[k + 1])
            for k in range(count)]


class BoxIndex:
    """Grid of segment numbers per layer, for cut and label look-ups."""

    def __init__(self, boxes, layers, cell):
        self.boxes = boxes
        self.cell = cell
        self.grid = defaultdict(list)
        for number, (box, layer) in enumerate(zip(boxes, layers)):
            for key in self.keys(layer, box):
                self.grid[key].append(number)

    def keys(self, layer, box):
        return [(layer, gx, gy)
                for gx in range(box[0] // self.cell, box[2] // self.cell + 1)
                for gy in range(box[1] // self.cell, box[3] // self.cell + 1)]

    def near(self, layer, box):
        found = set()
        for key in self.keys(layer, box):
            found.update(self.grid.get(key, ()))
        return found

    def best_overlap(self, layer, box):
        best, best_area = None, 0
        for number in sorted(self.near(layer, box)):
            other = self.boxes[number]
            area = (max(0, min(box[2], other[2]) - max(box[0], other[0]))
                    * max(0, min(box[3], other[3]) - max(box[1], other[1])))
            if area > best_area:
                best, best_area = number, area
        return best

    def containing(self, layer, x, y):
        return [number for number in sorted(self.near(layer, (x, y, x, y)))
                if self.boxes[number][0] <= x <= self.boxes[number][2]
                and self.boxes[number][1] <= y <= self.boxes[number][3]]


def touching_pairs(first, second):
    """(i, j, length, line, axis) for box i of first and box j of second that
    share an edge, i on its low side; axis 0 is an edge at one x."""
    pairs = []
    for axis in (0, 1):
        ends, starts = defaultdict(list), defaultdict(list)
        for i, (key, box) in enumerate(first):
            ends[(key, box[axis + 2])].append((box[1 - axis], box[3 - axis], i))
        for j, (key, box) in enumerate(second):
            starts[(key, box[axis])].append((box[1 - axis], box[3 - axis], j))
        for place, low_side in ends.items():
            high_side = starts.get(place)
            if not high_side:
                continue
            for i, j, low, high in overlaps(sorted(low_side), sorted(high_side)):
                line = ((place[1], low, place[1], high) if axis == 0
                        else (low, place[1], high, place[1]))
                pairs.append((i, j, high - low, line, axis))
    return pairs


def overlaps(low_side, high_side):
    a = b = 0
    while a < len(low_side) and b < len(high_side):
        low = max(low_side[a][0], high_side[b][0])
        high = min(low_side[a][1], high_side[b][1])
        if high > low:
            yield low_side[a][2], high_side[b][2], low, high
        if low_side[a][1] < high_side[b][1]:
            a += 1
        else:
            b += 1


def build_mesh(layout, cell, sheets, cut_ohms, poly=False):
    mesh = Mesh()
    min_segment = round(SEGMENT_MIN_UM / layout.dbu)

    # Wires
    activ = region_of(layout, cell, WIRES["Activ"][0])
    gates = activ & region_of(layout, cell, GATPOLY)
    salblock = region_of(layout, cell, SALBLOCK)
    conducting = activ - gates
    mesh.add_region("Activ", conducting - salblock, sheets["Activ"], min_segment)
    mesh.add_region("Activ", conducting & salblock, sheets["Ballast"], min_segment)
    for name, (spec, _, _) in WIRES.items():
        if name != "Activ":
            mesh.add_region(name, region_of(layout, cell, spec), sheets[name], min_segment)
    if poly:
        polyres = region_of(layout, cell, POLYRES)
        mesh.add_region("GatPoly", region_of(layout, cell, GATPOLY) - polyres,
                        sheets["GatPoly"], min_segment)
        mesh.add_region("rppd", rppd_bodies(layout, cell, polyres, salblock),
                        sheets["rppd"], min_segment)
    index = BoxIndex(mesh.boxes, mesh.layer, round(GRID_UM / layout.dbu))

    # Resistors and cuts
    planes = [PLANES.get(layer, layer) for layer in mesh.layer]
    pairs = touching_pairs(list(zip(planes, mesh.boxes)), list(zip(planes, mesh.boxes)))
    cuts = []
    for name, (spec, below, above, _, _) in CUTS.items():
        for polygon in region_of(layout, cell, spec).each():
            box = box_tuple(polygon.bbox())
            lower = index.best_overlap(below, box)
            upper = index.best_overlap(above, box)
            ohms = cut_ohms[name]
            if lower is None and name == "Cont" and poly:
                lower = index.best_overlap("GatPoly", box)
                ohms = cut_ohms["PolyCont"]
            if lower is not None and upper is not None:
                cuts.append((name, lower, upper, 1.0 / ohms, box))

    mesh.freeze(pairs, cuts)
    return mesh, index, gates


def rppd_bodies(layout, cell, polyres, salblock):
    """PolyRes that Magic reads as rppd: under EXTBlock, SalBlock and pSD,
    without nSD."""
    bodies = (polyres & region_of(layout, cell, EXTBLOCK) & salblock
              & region_of(layout, cell, PSD)) - region_of(layout, cell, NSD)
    others = polyres - bodies
    if not others.is_empty():
        box = next(iter(others.each())).bbox().to_dtype(layout.dbu)
        raise CheckError(f"PolyRes at {box} is no rppd body; the check has the sheet "
                         f"value of rppd only")
    return bodies


# ----------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------

class UnionFind:
    def __init__(self, size):
        self.parent = list(range(size))

    def find(self, item):
        parent = self.parent
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


def build_nets(mesh, index, labels):
    """Nets of the conductors; a resistor body is a net of its own, apart
    from its heads."""
    nets = UnionFind(len(mesh.boxes))
    body = mesh.layer == "rppd"
    inside = body[mesh.first] == body[mesh.second]
    for first, second in zip(mesh.first[inside].tolist(), mesh.second[inside].tolist()):
        nets.join(first, second)
    for lower, upper in zip(mesh.lower.tolist(), mesh.upper.tolist()):
        nets.join(lower, upper)
    roots = np.array([nets.find(i) for i in range(len(mesh.boxes))], dtype=np.int64)

    names = {}
    for layer, x, y, text in labels:
        for number in index.containing(layer, x, y):
            root = int(roots[number])
            if names.get(root, text) != text:
                raise CheckError(f"one net carries the labels {names[root]} and {text}")
            names[root] = text
    return roots, names


# ----------------------------------------------------------------------
# Output devices
# ----------------------------------------------------------------------

def find_fingers(layout, cell, mesh, gates, roots):
    """Gates with diffusion of two different nets at their sides."""
    nwell = region_of(layout, cell, NWELL)
    fingers, gate_boxes, gate_of = [], [], []
    for number, polygon in enumerate(gates.each()):
        pmos = not db.Region(polygon).interacting(nwell).is_empty()
        fingers.append({"pmos": pmos, "sides": defaultdict(list)})
        for piece in polygon.decompose_convex(db.Polygon.PO_any):
            gate_boxes.append(("Activ", box_tuple(piece.bbox())))
            gate_of.append(number)

    activ = [(layer if layer == "Activ" else None, box)
             for layer, box in zip(mesh.layer.tolist(), mesh.boxes.tolist())]
    for i, j, length, _, _ in touching_pairs(gate_boxes, activ):
        fingers[gate_of[i]]["sides"][int(roots[j])].append((j, length))
    for i, j, length, _, _ in touching_pairs(activ, gate_boxes):
        fingers[gate_of[j]]["sides"][int(roots[i])].append((i, length))

    return [finger for finger in fingers if len(finger["sides"]) == 2]


def other_side(finger, net):
    return [side for side in finger["sides"] if side != net][0]


def classify(fingers, names):
    """MP, MNC and MNS of each half as lists of (finger, from net, to net),
    the current leaving the conductor of the first net for the second."""
    by_name = [(finger, {names.get(net): net for net in finger["sides"]})
               for finger in fingers]
    devices = {}
    for pad in PADS:
        mp = [(finger, sides["IOVDD"], sides[pad]) for finger, sides in by_name
              if finger["pmos"] and set(sides) == {"IOVDD", pad}]
        require(mp, pad, "MP")

        mnc = []
        for finger, sides in by_name:
            if not finger["pmos"] and pad in sides:
                middle = other_side(finger, sides[pad])
                if names.get(middle) not in SUPPLIES + PADS:
                    mnc.append((finger, sides[pad], middle))
        require(mnc, pad, "MNC")

        middles = {entry[2] for entry in mnc}
        mns = [(finger, other_side(finger, sides["IOVSS"]), sides["IOVSS"])
               for finger, sides in by_name
               if not finger["pmos"] and "IOVSS" in sides
               and other_side(finger, sides["IOVSS"]) in middles]
        require(mns, pad, "MNS")

        switched = {entry[1] for entry in mns}
        devices[pad] = {"MP": mp, "MNC": [entry for entry in mnc if entry[2] in switched],
                        "MNS": mns}
    return devices


def require(found, pad, device):
    if not found:
        raise CheckError(f"no output device: the {pad} half has no {device}")


# ----------------------------------------------------------------------
# Currents
# ----------------------------------------------------------------------

def injections(size, devices, current):
    """Current into each segment from the fingers (mA), per state of D."""
    columns = {}
    for state, (pull_up, pull_down) in STATES.items():
        column = np.zeros(size)
        for device in (devices[pull_up]["MP"], devices[pull_down]["MNC"],
                       devices[pull_down]["MNS"]):
            share = current / len(device)
            for finger, source, sink in device:
                spread(column, finger["sides"][source], -share)
                spread(column, finger["sides"][sink], share)
        columns[state] = column
    return columns


def spread(column, touching, amount):
    total = sum(length for _, length in touching)
    for segment, length in touching:
        column[segment] += amount * length / total


def ground_nodes(mesh, roots, names, nets, side, edge):
    """Exit segments of the supply and pad nets at one cell edge, and one
    node of every other net so that its system is not singular."""
    at_edge = mesh.boxes[:, 0] == edge if side == "left" else mesh.boxes[:, 2] == edge
    ground = np.zeros(len(mesh.boxes), dtype=bool)
    for net in nets:
        members = roots == net
        if names.get(net) in SUPPLIES + PADS:
            if not (members & at_edge).any():
                raise CheckError(f"solve failed: net {names[net]} does not reach "
                                 f"the {side} edge of the cell")
            ground |= members & at_edge
        else:
            ground[np.flatnonzero(members)[0]] = True
    return ground


def solve(mesh, roots, names, nets, columns, side, edge):
    members = np.isin(roots, list(nets))
    ground = ground_nodes(mesh, roots, names, nets, side, edge)
    unknown = np.flatnonzero(members & ~ground)
    position = np.full(len(mesh.boxes), -1, dtype=np.int64)
    position[unknown] = np.arange(len(unknown))

    matrix = conductance_matrix(mesh, position, len(unknown))
    right = np.column_stack([columns[state][unknown] for state in STATES])
    values = factored_solve(matrix, right)

    voltages = {}
    for column, state in enumerate(STATES):
        full = np.zeros(len(mesh.boxes))
        full[unknown] = values[:, column]
        voltages[state] = full
    return voltages


def conductance_matrix(mesh, position, size):
    first = position[np.concatenate([mesh.first, mesh.lower])]
    second = position[np.concatenate([mesh.second, mesh.upper])]
    conductance = np.concatenate([mesh.conductance, mesh.cut_conductance])
    both = (first >= 0) & (second >= 0)
    rows = np.concatenate([first, second, first[both], second[both]])
    cols = np.concatenate([first, second, second[both], first[both]])
    values = np.concatenate([conductance, conductance, -conductance[both], -conductance[both]])
    keep = rows >= 0
    matrix = scipy.sparse.coo_matrix((values[keep], (rows[keep], cols[keep])), shape=(size, size))
    return matrix.tocsc()


def factored_solve(matrix, right):
    try:
        values = scipy.sparse.linalg.splu(matrix).solve(right)
    except (RuntimeError, ValueError) as error:
        raise CheckError(f"solve failed ({error})")
    if not np.all(np.isfinite(values)):
        raise CheckError("solve failed: node voltages are not finite")
    return values


# ----------------------------------------------------------------------
# Feeds at the cell edges
# ----------------------------------------------------------------------

def labelled(names, net):
    found = [root for root, name in names.items() if name == net]
    if not found:
        raise CheckError(f"no net is labelled {net}")
    return found


def edge_segments(mesh, bbox, side):
    if side == "left":
        return mesh.boxes[:, 0] == bbox.left
    return mesh.boxes[:, 2] == bbox.right


def net_at_edge(mesh, roots, names, net, edges, side):
    segments = np.isin(roots, labelled(names, net)) & edges[side]
    if not segments.any():
        raise CheckError(f"net {net} does not reach the {side} edge of the cell")
    return segments


def solve_feed(mesh, members, sources, ground, current):
    """Node voltages with the current fed into each source, all segments
    of one source a single node, and the ground segments at 0 V."""
    first = np.concatenate([mesh.first, mesh.lower])
    second = np.concatenate([mesh.second, mesh.upper])
    if (members[first] != members[second]).any():
        raise CheckError("solve failed: the fed conductors touch conductors outside them")
    fed = np.logical_or.reduce(sources)
    if (fed & ground).any():
        raise CheckError("solve failed: one segment is both fed and grounded")

    free = np.flatnonzero(members & ~ground & ~fed)
    position = np.full(len(mesh.boxes), -1, dtype=np.int64)
    position[free] = np.arange(len(free))
    for number, source in enumerate(sources):
        position[source] = len(free) + number
    right = np.zeros(len(free) + len(sources))
    right[len(free):] = current

    matrix = conductance_matrix(mesh, position, len(right))
    values = factored_solve(matrix, right)

    voltages = np.zeros(len(mesh.boxes))
    known = position >= 0
    voltages[known] = values[position[known]]
    return voltages


def path_groups(mesh, roots):
    """Net roots joined across the resistor bodies, one group per segment."""
    groups = UnionFind(len(mesh.boxes))
    for first, second in zip(roots[mesh.first].tolist(), roots[mesh.second].tolist()):
        groups.join(first, second)
    return np.array([groups.find(root) for root in roots.tolist()], dtype=np.int64)


# ----------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------

def wire_limit(limit, width, piece_width):
    """Limit of a face of the given width on a piece of piece_width across the
    same flow. The fixed narrow-wire current is kept for narrow pieces: a
    wider piece cut into narrow sub-faces would otherwise get it on each."""
    if limit["fixed"] is not None and piece_width <= limit["bound"]:
        return limit["fixed"]
    return limit["per_um"] * width


def piece_extents(mesh):
    """Width (x) and height (y) of the box of every piece, in dbu."""
    low = np.full((mesh.pieces, 2), np.iinfo(np.int64).max)
    high = np.full((mesh.pieces, 2), np.iinfo(np.int64).min)
    np.minimum.at(low, mesh.piece, mesh.boxes[:, :2])
    np.maximum.at(high, mesh.piece, mesh.boxes[:, 2:])
    return high - low


def judge_wires(mesh, roots, nets, cases, dbu):
    """Worst face of every wire piece. A face is one side of a segment; the
    resistors along a shared edge count to the segment with the shorter side
    there, so an edge split by the wider neighbour's segments is judged whole."""
    along = 1 - mesh.axis
    first_owns = extent(mesh.boxes[mesh.first], along) <= extent(mesh.boxes[mesh.second], along)
    owner = np.where(first_owns, mesh.first, mesh.second)
    other = np.where(first_owns, mesh.second, mesh.first)
    limited = np.array([layer in WIRES and WIRES[layer][2] is not None
                        for layer in mesh.layer.tolist()], dtype=bool)
    keep = limited[owner] & np.isin(roots[owner], list(nets))
    if not keep.any():
        return []

    faces, inverse = np.unique((owner * 4 + mesh.axis * 2 + first_owns)[keep],
                               return_inverse=True)
    widths = np.bincount(inverse, mesh.length[keep]) * dbu
    flows = np.array([np.abs(np.bincount(inverse, (mesh.conductance
                                                    * (voltages[owner] - voltages[other]))[keep]))
                      for voltages in cases.values()])
    lines = face_lines(mesh.line[keep], inverse, len(faces))

    # A face at one x lies along y, so its piece is measured along y
    pieces = piece_extents(mesh)
    rows = {}
    names = list(cases)
    for face, width in enumerate(widths):
        segment = faces[face] // 4
        axis = (faces[face] // 2) % 2
        piece_width = pieces[mesh.piece[segment], 1 - axis] * dbu
        worst = int(np.argmax(flows[:, face]))
        allowed = wire_limit(WIRES[mesh.layer[segment]][2], width, piece_width)
        row = {"net": int(roots[segment]), "layer": str(mesh.layer[segment]),
               "place": lines[face], "size": f"{width:.3f} um",
               "current": flows[worst, face], "limit": allowed,
               "ratio": flows[worst, face] / allowed, "case": names[worst]}
        piece = int(mesh.piece[segment])
        if piece not in rows or row["ratio"] > rows[piece]["ratio"]:
            rows[piece] = row
    return list(rows.values())


def face_lines(lines, inverse, count):
    low = np.full((count, 2), np.iinfo(np.int64).max)
    high = np.full((count, 2), np.iinfo(np.int64).min)
    np.minimum.at(low, inverse, lines[:, :2])
    np.maximum.at(high, inverse, lines[:, 2:])
    return np.hstack([low, high])


# ----------------------------------------------------------------------
# Cut arrays
# ----------------------------------------------------------------------

def judge_cuts(mesh, roots, nets, cases, dbu):
    groups = defaultdict(list)
    for cut in np.flatnonzero(np.isin(roots[mesh.lower], list(nets))).tolist():
        key = (mesh.cut_layer[cut], mesh.polygon[mesh.lower[cut]], mesh.polygon[mesh.upper[cut]])
        groups[key].append(cut)

    names = list(cases)
    cut_flows = np.array([mesh.cut_conductance
                          * np.abs(voltages[mesh.lower] - voltages[mesh.upper])
                          for voltages in cases.values()])
    rows = []
    for (layer, _, _), members in groups.items():
        for array in cut_arrays(mesh.cut_box, members, round(ARRAY_GAP_UM / dbu)):
            flows = cut_flows[:, array].sum(axis=1)
            worst = int(np.argmax(flows))
            allowed = CUTS[layer][4] * len(array)
            boxes = mesh.cut_box[array]
            rows.append({"net": int(roots[mesh.lower[array[0]]]), "layer": str(layer),
                         "place": np.concatenate([boxes[:, :2].min(axis=0),
                                                  boxes[:, 2:].max(axis=0)]),
                         "size": f"{len(array)} cuts", "current": flows[worst],
                         "limit": allowed, "ratio": flows[worst] / allowed,
                         "case": names[worst]})
    return rows


def cut_arrays(boxes, members, gap):
    """Cuts of one group split into arrays of cuts no further than gap apart."""
    arrays = UnionFind(len(members))
    grid = defaultdict(list)
    sizes = boxes[members, 2:] - boxes[members, :2]
    step = gap + max(int(sizes.max()), 1)
    for k, cut in enumerate(members):
        grid[(boxes[cut][0] // step, boxes[cut][1] // step)].append(k)
    for (gx, gy), items in grid.items():
        nearby = [other for dx in (-1, 0, 1) for dy in (-1, 0, 1)
                  for other in grid.get((gx + dx, gy + dy), ())]
        for k in items:
            for other in nearby:
                if other > k and box_gap(boxes[members[k]], boxes[members[other]]) <= gap:
                    arrays.join(k, other)

    found = defaultdict(list)
    for k, cut in enumerate(members):
        found[arrays.find(k)].append(cut)
    return list(found.values())


def box_gap(first, second):
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


# ----------------------------------------------------------------------
# Resistor bodies
# ----------------------------------------------------------------------

def judge_bodies(mesh, roots, names, members, cases, dbu):
    """Each rppd body against its current per um of width, the current
    and width taken where a head meets the body."""
    body = mesh.layer == "rppd"
    rim = np.flatnonzero((body[mesh.first] != body[mesh.second]) & members[mesh.first])
    inner = np.where(body[mesh.first[rim]], mesh.first[rim], mesh.second[rim])
    outer = np.where(body[mesh.first[rim]], mesh.second[rim], mesh.first[rim])
    inflows = np.array([mesh.conductance[rim] * (voltages[outer] - voltages[inner])
                        for voltages in cases.values()]).reshape(len(cases), -1)

    heads = defaultdict(lambda: defaultdict(list))
    for k, (segment, head) in enumerate(zip(inner.tolist(), outer.tolist())):
        heads[int(mesh.polygon[segment])][int(roots[head])].append(k)

    rows = []
    names_of_cases = list(cases)
    for polygon, by_head in heads.items():
        segments = np.flatnonzero(body & (mesh.polygon == polygon))
        boxes = mesh.boxes[segments]
        place = np.concatenate([boxes[:, :2].min(axis=0), boxes[:, 2:].max(axis=0)])
        worst = None
        for head, rims in by_head.items():
            width = mesh.length[rim[rims]].sum() * dbu
            flows = inflows[:, rims].sum(axis=1)
            case = int(np.argmax(np.abs(flows)))
            ratio = abs(flows[case]) / (RPPD_LIMIT_PER_UM * width)
            if worst is None or ratio > worst["ratio"]:
                others = [net_name(other, names, {}) for other in by_head if other != head]
                ends = [net_name(head, names, {})] + others
                if flows[case] < 0:
                    ends.reverse()
                worst = {"net": "-".join(ends), "layer": "rppd", "place": place,
                         "size": f"{width:.3f} um", "current": abs(flows[case]),
                         "limit": RPPD_LIMIT_PER_UM * width, "ratio": ratio,
                         "case": names_of_cases[case]}
        rows.append(worst)
    return rows


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def net_name(net, names, middles):
    if isinstance(net, str):
        return net
    if net in names:
        return names[net]
    if net in middles:
        return f"MID_{middles[net]}"
    return f"net{net}"


def print_devices(devices):
    for pad, found in devices.items():
        counts = ", ".join(f"{name} {len(fingers)}" for name, fingers in found.items())
        print(f"devices: {pad} half {counts} fingers")


def print_table(rows, names, middles, dbu):
    print(f"{'net':<10} {'layer':<9} {'x0':>8} {'y0':>8} {'x1':>8} {'y1':>8} "
          f"{'width/cuts':>12} {'current':>8} {'limit':>8} {'ratio':>6}  case")
    for row in rows[:TABLE_ROWS]:
        place = " ".join(f"{value * dbu:8.3f}" for value in row["place"])
        print(f"{net_name(row['net'], names, middles):<10} {row['layer']:<9} {place} "
              f"{row['size']:>12} {row['current']:8.3f} {row['limit']:8.3f} "
              f"{row['ratio']:6.3f}  {row['case']}")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def net_pair(value):
    first, colon, second = value.partition(":")
    if not colon or not first or not second or ":" in second:
        raise argparse.ArgumentTypeError(f"'{value}' is not NETA:NETB")
    if first == second:
        raise argparse.ArgumentTypeError(f"'{value}' names one net twice")
    return first, second


def net_list(value):
    nets = value.split(",")
    if not all(nets):
        raise argparse.ArgumentTypeError(f"'{value}' holds an empty net name")
    if len(set(nets)) != len(nets):
        raise argparse.ArgumentTypeError(f"'{value}' names a net twice")
    return nets


def arguments():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = Parser(prog="checks/current.py", check_name="current",
                    description="DC current check of bdrv slices, cells and rows")
    parser.add_argument("gds", help="flat slice, cell or row GDS")
    parser.add_argument("--current", type=float, metavar="MA",
                        help="rated DC current in mA (default 18 for the output path; "
                             "required with --path and --through)")
    parser.add_argument("--tech", metavar="FILE",
                        default=os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "magic",
                                             "ihp-sg13g2-extract.tech"),
                        help="Magic extraction file of the kit")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--path", type=net_pair, metavar="NETA:NETB",
                      help="current from NETA to NETB, both at the same cell edge, "
                           "through conductors and rppd bodies")
    mode.add_argument("--through", type=net_list, metavar="NET[,NET...]",
                      help="current along each net from one cell edge to the other")
    options = parser.parse_args()
    if options.current is None:
        if options.path or options.through:
            parser.error("--current must be given with --path and --through")
        options.current = DEFAULT_CURRENT
    if not options.current > 0:
        parser.error("--current must be above 0 mA")
    return options


def check(options):
    sheets, cut_ohms = read_tech(options.tech)
    layout, cell = read_layout(options.gds)
    dbu = layout.dbu
    print(f"slice: {cell.name}, {options.current:g} mA in each state of D")

    # Mesh and nets
    mesh, index, gates = build_mesh(layout, cell, sheets, cut_ohms)
    roots, names = build_nets(mesh, index, labels_of(layout, cell))
    print_mesh(mesh)

    # Output devices
    devices = classify(find_fingers(layout, cell, mesh, gates, roots), names)
    print_devices(devices)
    middles = {entry[1]: pad for pad in devices for entry in devices[pad]["MNS"]}
    nets = {net for found in devices.values() for device in found.values()
            for entry in device for net in entry[1:]}

    # Solves with the exits at each end of the cell
    columns = injections(len(mesh.boxes), devices, options.current)
    bbox = cell.bbox()
    cases = {}
    for side, edge in (("left", bbox.left), ("right", bbox.right)):
        voltages = solve(mesh, roots, names, nets, columns, side, edge)
        for state in STATES:
            cases[f"{state}/{side}"] = voltages[state]

    # Ratios
    rows = judge_wires(mesh, roots, nets, cases, dbu) + judge_cuts(mesh, roots, nets, cases, dbu)
    return verdict(rows, names, middles, dbu)


def check_path(options):
    start, end = options.path
    sheets, cut_ohms = read_tech(options.tech, poly=True)
    layout, cell = read_layout(options.gds)
    dbu = layout.dbu
    print(f"cell: {cell.name}, {options.current:g} mA from {start} to {end}, "
          f"both at one cell edge")

    # Mesh, nets and path
    mesh, index, _ = build_mesh(layout, cell, sheets, cut_ohms, poly=True)
    roots, names = build_nets(mesh, index, labels_of(layout, cell))
    print_mesh(mesh)
    groups = path_groups(mesh, roots)
    members = np.isin(groups, groups[np.isin(roots, labelled(names, start))])
    if not (members & np.isin(roots, labelled(names, end))).any():
        raise CheckError(f"no path from {start} to {end} through conductors and rppd bodies")
    bodies = np.unique(mesh.polygon[members & (mesh.layer == "rppd")])
    print(f"path: {len(np.unique(roots[members])) - len(bodies)} nets, "
          f"{len(bodies)} rppd bodies")

    # Solves fed at each edge
    bbox = cell.bbox()
    edges = {side: edge_segments(mesh, bbox, side) for side in ("left", "right")}
    cases = {}
    for side in edges:
        sources = net_at_edge(mesh, roots, names, start, edges, side)
        ground = net_at_edge(mesh, roots, names, end, edges, side) & members
        for group in np.unique(groups[sources]).tolist():
            if not (ground & (groups == group)).any():
                raise CheckError(f"no path from {start} to {end} at the {side} edge")
        cases[side] = solve_feed(mesh, members, [sources], ground, options.current)

    # Ratios
    nets = set(np.unique(roots[members]).tolist())
    rows = (judge_wires(mesh, roots, nets, cases, dbu) + judge_cuts(mesh, roots, nets, cases, dbu)
            + judge_bodies(mesh, roots, names, members, cases, dbu))
    if not rows:
        raise CheckError(f"no conductor with a limit lies between {start} and {end}")
    return verdict(rows, names, {}, dbu)


def check_through(options):
    sheets, cut_ohms = read_tech(options.tech)
    layout, cell = read_layout(options.gds)
    dbu = layout.dbu
    print(f"cell: {cell.name}, {options.current:g} mA along each of "
          f"{', '.join(options.through)}, edge to edge")

    # Mesh and nets
    mesh, index, _ = build_mesh(layout, cell, sheets, cut_ohms)
    roots, names = build_nets(mesh, index, labels_of(layout, cell))
    print_mesh(mesh)
    bbox = cell.bbox()
    edges = {side: edge_segments(mesh, bbox, side) for side in ("left", "right")}
    ends = {net: {side: net_at_edge(mesh, roots, names, net, edges, side) for side in edges}
            for net in options.through}

    # Every part of a net must reach both edges, or its solve is singular.
    nets = set()
    for net in options.through:
        for root in labelled(names, net):
            part = roots == root
            for side in edges:
                if not (part & edges[side]).any():
                    box = mesh.boxes[part]
                    place = " ".join(f"{value * dbu:.3f}" for value in
                                     np.concatenate([box[:, :2].min(axis=0),
                                                     box[:, 2:].max(axis=0)]))
                    raise CheckError(f"net {net} has a part ({place}) that does not "
                                     f"reach the {side} edge of the cell")
            nets.add(root)
    members = np.isin(roots, list(nets))

    # Solves in both directions
    cases = {}
    for entry, leave in (("left", "right"), ("right", "left")):
        sources = [ends[net][entry] for net in options.through]
        ground = np.logical_or.reduce([ends[net][leave] for net in options.through])
        cases[f"{entry}-{leave}"] = solve_feed(mesh, members, sources, ground,
                                               options.current)

    # Ratios
    rows = judge_wires(mesh, roots, nets, cases, dbu) + judge_cuts(mesh, roots, nets, cases, dbu)
    if not rows:
        raise CheckError(f"no conductor with a limit lies on {', '.join(options.through)}")
    return verdict(rows, names, {}, dbu)


def print_mesh(mesh):
    print(f"mesh: {len(mesh.boxes)} segments, {len(mesh.first)} resistors, "
          f"{len(mesh.lower)} cuts")


def verdict(rows, names, middles, dbu):
    rows.sort(key=lambda row: -row["ratio"])
    print_table(rows, names, middles, dbu)
    over = sum(1 for row in rows if row["ratio"] > 1.0)
    if over:
        print(f"current: FAIL ({over} conductors over their limit)")
        return 1
    print("current: PASS")
    return 0


def main():
    options = arguments()
    if options.path:
        action = check_path
    elif options.through:
        action = check_through
    else:
        action = check
    return guarded("current", "check", action, options)


if __name__ == "__main__":
    sys.exit(main())
