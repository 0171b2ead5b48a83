# ======================================================================
# rail.py                Rails, straps, height and pitch of row cells
# ======================================================================

import argparse
import re
import sys
from decimal import Decimal

# ----------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------

GRID_UM       = Decimal("0.005")
RAIL_WIDTH_UM = Decimal("1.0")
RAIL_PIN      = "VBIAS"
RAIL_LAYER    = "Metal4"

# A block lays a TopMetal2 strap exactly over every TopMetal1 strap, so
# each strap keeps TopMetal2's width and space
STRAP_LAYER   = "TopMetal1"
STRAP_MIN_UM  = Decimal("2.0")

SLICE_CELL = re.compile(r"bdrv_slice_\w+")
ROW_CELL   = re.compile(r"bdrv_row_\w+|bdrv_tx_[a-z]+_x[1-9][0-9]*")

# A drive row is bdrv_bias and N slices, each one slice pitch wide
DRIVE_ROW  = re.compile(r"bdrv_tx_[a-z]+_x([1-9][0-9]*)")

# ----------------------------------------------------------------------
# LEF syntax
# ----------------------------------------------------------------------

NUMBER = r"(-?\d+(?:\.\d+)?)"
SIZE   = re.compile(rf"SIZE\s+{NUMBER}\s+BY\s+{NUMBER}\s*;")
ORIGIN = re.compile(rf"ORIGIN\s+{NUMBER}\s+{NUMBER}\s*;")
RECT   = re.compile(rf"RECT\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s*;")
LAYER  = re.compile(r"LAYER\s+(\S+)\s*;")

PIN_STATEMENTS  = ("DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA")
PORT_STATEMENTS = ("CLASS",)
LIBRARY_BLOCKS  = ("UNITS", "PROPERTYDEFINITIONS")


class CheckError(Exception):
    pass


class Macro:
    def __init__(self, name):
        self.name = name
        self.size = None
        self.pins = {}


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_lef(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise CheckError(f"no LEF at {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"LEF {path} is unreadable ({error})")

    reader = Reader(path)
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if text:
            reader.take(number, text)
    return reader.finish()


class Reader:
    """Line by line, as Magic's lef write puts one statement on each line."""

    def __init__(self, path):
        self.path = path
        self.macros = []
        self.context = "library"
        self.block = None
        self.macro = None
        self.pin = None
        self.layer = None
        self.ended = False

    def fail(self, number, text, where):
        raise CheckError(f"LEF {self.path}, line {number}: unparsed line "
                         f"in {where}: '{text}'")

    def take(self, number, text):
        words = text.split()
        statement = text.endswith(";")
        getattr(self, f"take_{self.context}")(number, text, words, statement)

    def take_library(self, number, text, words, statement):
        if self.ended:
            self.fail(number, text, "the text after END LIBRARY")
        if words == ["END", "LIBRARY"]:
            self.ended = True
        elif words[0] == "MACRO" and len(words) == 2:
            self.macro = Macro(words[1])
            self.context = "macro"
        elif words[0] in LIBRARY_BLOCKS and len(words) == 1:
            self.block = words[0]
            self.context = "skipped"
        elif not statement:
            self.fail(number, text, "the library")

    def take_skipped(self, number, text, words, statement):
        if words == ["END", self.block]:
            self.context = "library"

    def take_macro(self, number, text, words, statement):
        where = f"MACRO {self.macro.name}"
        if words[0] == "PIN" and len(words) == 2:
            self.pin = words[1]
            self.macro.pins.setdefault(self.pin, [])
            self.context = "pin"
        elif words == ["OBS"]:
            self.context = "obs"
        elif words[0] == "SIZE":
            match = SIZE.fullmatch(text)
            if not match or self.macro.size is not None:
                self.fail(number, text, where)
            self.macro.size = (Decimal(match[1]), Decimal(match[2]))
        elif words[0] == "ORIGIN":
            match = ORIGIN.fullmatch(text)
            if not match:
                self.fail(number, text, where)
            if Decimal(match[1]) != 0 or Decimal(match[2]) != 0:
                raise CheckError(f"LEF {self.path}, line {number}: {where} has "
                                 f"ORIGIN {match[1]} {match[2]}; the check needs "
                                 f"the cell's lower left corner at 0 0")
        elif words == ["END", self.macro.name]:
            if self.macro.size is None:
                raise CheckError(f"LEF {self.path}: {where} has no SIZE")
            self.macros.append(self.macro)
            self.context = "library"
        elif not statement or words[0] == "END":
            self.fail(number, text, where)

    def take_pin(self, number, text, words, statement):
        where = f"PIN {self.pin} of MACRO {self.macro.name}"
        if words == ["PORT"]:
            self.layer = None
            self.context = "port"
        elif words == ["END", self.pin]:
            self.context = "macro"
        elif not (statement and words[0] in PIN_STATEMENTS):
            self.fail(number, text, where)

    def take_port(self, number, text, words, statement):
        where = f"PIN {self.pin} of MACRO {self.macro.name}"
        if words == ["END"]:
            self.context = "pin"
        elif words[0] == "LAYER":
            match = LAYER.fullmatch(text)
            if not match:
                self.fail(number, text, where)
            self.layer = match[1]
        elif words[0] == "RECT":
            match = RECT.fullmatch(text)
            if not match or self.layer is None:
                self.fail(number, text, where)
            x0, y0, x1, y1 = (Decimal(value) for value in match.groups())
            rect = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
            self.macro.pins[self.pin].append((self.layer, rect))
        elif not (statement and words[0] in PORT_STATEMENTS):
            self.fail(number, text, where)

    # Obstructions are not read, only their end
    def take_obs(self, number, text, words, statement):
        if words == ["END"]:
            self.context = "macro"

    def finish(self):
        if self.context != "library":
            inside = self.block if self.context == "skipped" else f"MACRO {self.macro.name}"
            raise CheckError(f"LEF {self.path} ends inside {inside}")
        if not self.macros:
            raise CheckError(f"LEF {self.path} has no MACRO")
        if not self.ended:
            raise CheckError(f"LEF {self.path} has no END LIBRARY")
        return self.macros


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def um(value):
    if value == value.quantize(Decimal("0.001")):
        return f"{value:.3f}"
    return format(value.normalize(), "f")


def rail_findings(macro):
    if RAIL_PIN not in macro.pins:
        return [f"{macro.name}: no {RAIL_PIN} pin"]
    rects = [rect for layer, rect in macro.pins[RAIL_PIN] if layer == RAIL_LAYER]
    if not rects:
        return [f"{macro.name}: {RAIL_PIN} pin has no {RAIL_LAYER} rectangle"]

    # The pin may hold more Metal4 than the rail; any one good rectangle
    # carries the rail across, else the longest one is reported.
    judged = [rect_findings(macro, rect) for rect in rects]
    if any(not findings for findings in judged):
        return []
    longest = max(range(len(rects)), key=lambda k: rects[k][2] - rects[k][0])
    return judged[longest]


def rect_findings(macro, rect):
    width, height = macro.size
    x0, y0, x1, y1 = rect
    label = (f"{macro.name}: {RAIL_PIN} {RAIL_LAYER} rectangle "
             f"{' '.join(um(value) for value in rect)}")
    findings = []
    if x0 != 0 or x1 != width:
        findings.append(f"{label} runs x {um(x0)} to {um(x1)} um, "
                        f"not the full width {um(Decimal(0))} to {um(width)} um")
    if any(value % GRID_UM for value in rect):
        findings.append(f"{label} is off the {um(GRID_UM)} um grid")
    if y0 + y1 != height:
        findings.append(f"{label} is centred at y {um((y0 + y1) / 2)} um, "
                        f"not at half the height {um(height / 2)} um")
    if y1 - y0 != RAIL_WIDTH_UM:
        findings.append(f"{label} is {um(y1 - y0)} um wide, not {um(RAIL_WIDTH_UM)} um")
    return findings


def strap_findings(macro):
    width = macro.size[0]
    findings = []
    straps = []
    for net, shapes in macro.pins.items():
        for layer, (x0, y0, x1, y1) in shapes:
            if layer != STRAP_LAYER:
                continue
            if x0 != 0 or x1 != width:
                findings.append(f"{macro.name}: {net} {STRAP_LAYER} rectangle "
                                f"{um(x0)} {um(y0)} {um(x1)} {um(y1)} is no strap "
                                f"of the full width {um(width)} um")
            else:
                straps.append([y0, y1, net])

    # Touching rectangles of one net are one strap
    straps.sort()
    merged = []
    for y0, y1, net in straps:
        if merged and merged[-1][2] == net and y0 <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], y1)
        else:
            merged.append([y0, y1, net])

    for y0, y1, net in merged:
        if y1 - y0 < STRAP_MIN_UM:
            findings.append(f"{macro.name}: {net} {STRAP_LAYER} strap y {um(y0)} to "
                            f"{um(y1)} um is {um(y1 - y0)} um wide, under {um(STRAP_MIN_UM)} um")
    for below, above in zip(merged, merged[1:]):
        gap = above[0] - below[1]
        if gap < STRAP_MIN_UM:
            findings.append(f"{macro.name}: {below[2]} and {above[2]} {STRAP_LAYER} straps "
                            f"at y {um(below[1])} and {um(above[0])} um are {um(gap)} um "
                            f"apart, under {um(STRAP_MIN_UM)} um")
    return findings


def height_findings(macro, first):
    if macro.size[1] == first.size[1]:
        return []
    return [f"{macro.name}: height {um(macro.size[1])} um, "
            f"not the {um(first.size[1])} um of {first.name}"]


def row_width_findings(macro, first):
    count = int(DRIVE_ROW.fullmatch(macro.name)[1])
    width = (count + 1) * first.size[0]
    if macro.size[0] == width:
        return []
    return [f"{macro.name}: width {um(macro.size[0])} um, not the {um(width)} um of "
            f"bdrv_bias and {count} slices at the pitch of {first.name}"]


def pitch_findings(macro, first):
    if macro.size[0] == first.size[0]:
        return []
    return [f"{macro.name}: width {um(macro.size[0])} um, "
            f"not the slice pitch {um(first.size[0])} um of {first.name}"]


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"rail: ERROR {message}")
        sys.exit(2)


def arguments():
    parser = Parser(description="Check the VBIAS rail, the TopMetal1 straps, the "
                                "height and the slice pitch of the cells of a row "
                                "from their LEF.")
    parser.add_argument("lefs", nargs="+", metavar="LEF",
                        help="LEF of a cell, as written by Magic's lef write")
    parser.add_argument("--row", action="store_true",
                        help="the cells include a row cell, checked for its height, "
                             "and a drive row also for its width")
    return parser.parse_args()


def check(options):
    macros = [macro for path in options.lefs for macro in read_lef(path)]

    # Kinds of cell
    rows = [macro for macro in macros if ROW_CELL.fullmatch(macro.name)]
    slices = [macro for macro in macros if SLICE_CELL.fullmatch(macro.name)]
    if rows and not options.row:
        raise CheckError(f"{rows[0].name} is a row cell, which needs --row")
    if options.row and not rows:
        raise CheckError("--row is given, but no LEF holds a row cell")
    drive_rows = [macro for macro in rows if DRIVE_ROW.fullmatch(macro.name)]
    if drive_rows and not slices:
        raise CheckError(f"{drive_rows[0].name} is a drive row, whose width needs "
                         f"the LEF of a slice")

    # Findings
    findings = []
    for macro in macros:
        if macro not in rows:
            findings += rail_findings(macro)
        findings += strap_findings(macro)
        findings += height_findings(macro, macros[0])
        if macro in slices:
            findings += pitch_findings(macro, slices[0])
        if macro in drive_rows:
            findings += row_width_findings(macro, slices[0])

    for finding in findings:
        print(finding)
    if findings:
        print(f"rail: FAIL ({len(findings)} findings)")
        return 1
    print("rail: PASS")
    return 0


def main():
    options = arguments()
    try:
        return check(options)
    except CheckError as error:
        print(f"rail: ERROR {error}")
    except Exception as error:
        print(f"rail: ERROR the check crashed ({type(error).__name__}: {error})")
    return 2


if __name__ == "__main__":
    sys.exit(main())
