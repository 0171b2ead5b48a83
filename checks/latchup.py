# ======================================================================
# latchup.py             Substrate tie distance of N+ Activ (LU.b)
# ======================================================================

import math
import sys
from decimal import ROUND_HALF_UP, Decimal

import klayout.db as db

from common import CheckError, Parser, guarded, read_layout, region_of

# ----------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------

LIMIT_UM = Decimal("20.0")
STEP_UM  = Decimal("0.01")
BOUND_UM = Decimal("200.0")

# Ties are grown by a regular polygon inscribed in the circle, its
# points rounded towards the centre, so that the growth never reaches
# further than the distance. At 20 um it falls short by 1.5 nm at most.
CIRCLE_POINTS = 256

LIMIT_STEPS = int(LIMIT_UM / STEP_UM)
BOUND_STEPS = int(BOUND_UM / STEP_UM)

LAYERS = {
    "Activ":       (1, 0),
    "pSD":         (14, 0),
    "nSD block":   (7, 21),
    "NWell":       (31, 0),
    "PWell block": (46, 21),
}

RULE   = "LU.b"
TARGET = "N+ Activ"
TIE    = "substrate tie"

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

class Rule:
    """Targets and ties of LU.b, with the ties grown by each radius tried"""

    def __init__(self, targets, ties):
        self.targets = targets
        self.ties = ties
        self.grown = {}

    def grown_by(self, steps, dbu):
        if steps not in self.grown:
            circle = circle_of(int(steps * STEP_UM / Decimal(str(dbu)) + Decimal("0.5")))
            self.grown[steps] = self.ties.minkowski_sum(circle).merged()
        return self.grown[steps]

    def covers(self, region, steps, dbu):
        return (region - self.grown_by(steps, dbu)).is_empty()


def circle_of(radius):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(math.trunc(radius * math.cos(angle)),
                               math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def rule_of(layout, cell):
    activ, psd, nsd_block, nwell, pwell_block = (
        region_of(layout, cell, LAYERS[name])
        for name in ("Activ", "pSD", "nSD block", "NWell", "PWell block"))

    # Derivations of the kit deck
    pwell = db.Region(cell.bbox()) - pwell_block - nwell
    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    return Rule(nactiv & pwell, pactiv & pwell)


# Smallest number of steps in (low, high] whose growth covers the region,
# with low known to miss it and high to cover it
def bisect(rule, region, low, high, dbu):
    while high - low > 1:
        middle = (low + high) // 2
        if rule.covers(region, middle, dbu):
            high = middle
        else:
            low = middle
    return high


# ----------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------

class Part:
    def __init__(self, x, y, steps):
        self.x = x
        self.y = y
        self.steps = steps

    def order(self):
        return (-self.steps, self.x, self.y)


OVER = BOUND_STEPS + 1


def centre(box, dbu):
    scale = Decimal(str(dbu)) / 2
    return tuple((Decimal(low + high) * scale).quantize(Decimal("0.001"), ROUND_HALF_UP)
                 for low, high in ((box.left, box.right), (box.bottom, box.top)))


def distance(steps):
    if steps == OVER:
        return f"over {BOUND_UM:.2f} um"
    return f"{steps * STEP_UM:.2f} um"


def judge(rule, cell, dbu):
    """Summary and findings of one cell"""
    if rule.targets.is_empty():
        return f"{RULE} none", []
    if rule.ties.is_empty():
        return f"{RULE} no tie", [f"{cell}: {RULE}: no {TIE} in the cell"]

    # Parts out of reach at the limit
    missed = rule.targets - rule.grown_by(LIMIT_STEPS, dbu)
    parts = []
    for polygon in missed.each():
        region = db.Region(polygon)
        x, y = centre(polygon.bbox(), dbu)
        if not rule.covers(region, BOUND_STEPS, dbu):
            steps = OVER
        else:
            steps = bisect(rule, region, LIMIT_STEPS, BOUND_STEPS, dbu)
        parts.append(Part(x, y, steps))
    parts.sort(key=Part.order)

    if parts:
        worst = parts[0].steps
    else:
        worst = bisect(rule, rule.targets, 0, LIMIT_STEPS, dbu)

    findings = [f"{cell}: {RULE}: {TARGET} at ({part.x}, {part.y}) is "
                f"{distance(part.steps)} from a {TIE}" for part in parts]
    return f"{RULE} worst {distance(worst)}", findings


def check_file(path):
    try:
        layout, cell = read_layout(path)
    except CheckError as error:
        print(error)
        return 1

    summary, findings = judge(rule_of(layout, cell), cell.name, layout.dbu)
    print(f"{cell.name}: {summary}")
    for finding in findings:
        print(finding)
    return len(findings)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def arguments():
    parser = Parser(prog="checks/latchup.py", check_name="latchup",
                    description="Latch-up check of GDS cells: every part of N+ Activ "
                                "outside NWell within 20 um of a substrate tie (LU.b)")
    parser.add_argument("gds", nargs="+", metavar="GDS", help="GDS holding one top cell")
    return parser.parse_args()


def check(options):
    count = sum(check_file(path) for path in options.gds)
    if count:
        print(f"latchup: FAIL ({count} findings)")
        return 1
    print("latchup: PASS")
    return 0


def main():
    options = arguments()
    return guarded("latchup", "check", check, options)


if __name__ == "__main__":
    sys.exit(main())
