# ======================================================================
# common.py              Kit files, layouts and errors of the checks
# ======================================================================

import argparse
import os
import sys

import klayout.db as db


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------
# Technology file
# ----------------------------------------------------------------------

def tech_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"technology file {path} is unreadable ({error})")


def variant_block(lines, variant):
    """Numbered lines of the extract section's block for one variant list,
    or None."""
    inside_extract = False
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "extract":
            inside_extract = True
        elif not inside_extract:
            continue
        elif keyword in ("variants", "end") and start is not None:
            return list(enumerate(lines[start:number], start + 1))
        elif keyword == "end":
            break
        elif keyword == "variants" and "".join(words[1:]) == variant:
            start = number + 1
    return None


def required_block(lines, variant, path):
    block = variant_block(lines, variant)
    if block is None:
        raise CheckError(f"technology file {path} has no complete "
                         f"'variants {variant}' block in its extract section")
    return block


def parse_block(block, path, allow_none=False):
    """Resist and contact values of one block. With allow_none, a 'None'
    value (a type that is no electrical node) is passed over."""
    resist, contact = {}, {}
    for number, line in block:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] not in ("resist", "contact") or len(words) not in (3, 4):
            raise CheckError(f"technology file {path}, line {number}: "
                             f"unparsed line '{line.strip()}'")
        if allow_none and words[2] == "None":
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise CheckError(f"technology file {path}, line {number}: "
                             f"unparsed value '{words[2]}'")
        (resist if words[0] == "resist" else contact)[words[1]] = value
    return resist, contact


def need(table, key, kind, variant, path):
    if key not in table:
        raise CheckError(f"technology file {path} gives no '{kind} {key}' "
                         f"in its variants {variant} block")
    return table[key]


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"GDS {path} is unreadable ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"GDS {path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def region_of(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    """Usage and error on stdout under the check's name, exit status 2"""

    def __init__(self, *args, check_name, **kwargs):
        super().__init__(*args, **kwargs)
        self.check_name = check_name

    def error(self, message):
        print(self.format_usage().rstrip())
        print(f"{self.check_name}: ERROR {message}")
        sys.exit(2)


# A crash is reported like any other error, so that it can never pass
def guarded(prefix, what, action, options):
    try:
        return action(options)
    except CheckError as error:
        print(f"{prefix}: ERROR {error}")
    except Exception as error:
        print(f"{prefix}: ERROR the {what} crashed ({type(error).__name__}: {error})")
    return 2
