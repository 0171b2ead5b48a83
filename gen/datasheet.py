# ======================================================================
# datasheet.py           Writes doc/datasheet.rst from a sign-off run
# ======================================================================

import argparse
import csv
import datetime
import fnmatch
import json
import os
import re
import sys
import tomllib

STYLES = ("plain", "island", "typea", "typeb")
SLICE_FIGURES = ("swing_v", "current_ma", "delay_ns", "rate_mbps", "short_ma",
                 "vos_step_mv", "vod_step_mv", "vddoff_v")
KIT_BENCH = "kit_tx"
KIT_CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA")
ROW_BENCH = "tx_typeb_x2"
ROW_CELL = "bdrv_tx_typeb_x2"
TYPICAL = ("tt", 27.0)

# Printed figures of the row bench's resistance points: figure, pad, pull
DRIVE_FIGURES = (("rup_padp_ohm", "PADP", "up"), ("rdown_padp_ohm", "PADP", "down"),
                 ("rup_padn_ohm", "PADN", "up"), ("rdown_padn_ohm", "PADN", "down"))

FIGURE_NAMES = {
    "swing_v":    "Differential swing",
    "current_ma": "IOVDD current",
    "delay_ns":   "Delay",
    "rate_mbps":  "Data rate",
    "short_ma":   "Short-circuit current",
    "vos_step_mv": "Common-mode step",
    "vod_step_mv": "Swing step",
    "vddoff_v":   "Core supply off",
    "drop_mv":    "VBIAS drop",
    "current_ua": "IOVDD current",
    "startup_us": "Start-up time",
    "ripple_mv":  "VBIAS ripple",
    "r_ohm":      "Resistance",
    "bw_ghz":     "Bandwidth",
}

# Bench definitions that say more of the set-up than the specification's
# own words do
DEFINITIONS = {
    "ripple_mv":  "VBIAS peak to peak, 8 typeb slices of one row on one termination, "
                  "switching 1010 at 400 Mb/s",
}

CELL_FUNCTIONS = {
    "bdrv_slice_plain":  "slice, drains contacted and strapped to the pad",
    "bdrv_slice_island": "slice, NMOS drain reaches the pad through a ballast and island",
    "bdrv_slice_typea":  "slice, PMOS drain also passes the NMOS ballast",
    "bdrv_slice_typeb":  "slice, as typea with a P+ island diode in the PMOS well",
    "bdrv_bias":         "VBIAS supply, filtered from IOVDD",
    "bdrv_term":         "100 ohm differential termination with centre tap CT",
}
CELL_ORDER = tuple(CELL_FUNCTIONS)

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_MEASURED = "not measured"

# The project's own pending rows that concern these cells
CELL_WORDS = re.compile(r"\b(slices?|bdrv_slice_\w+|bdrv_bias|bdrv_term|bias cell|"
                        r"termination|tx|kit_\w*|ballast)\b", re.IGNORECASE)

BALLAST_TITLE = "Drain ballast of the ballasted slices and range variants"
LOAD_CELLS = re.compile(r"^X\S*\s[^\n]*\bbdrv_(term|bias)\b", re.IGNORECASE | re.MULTILINE)


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"no configuration at {path}")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"configuration {path} is unreadable ({error})")


def read_config(path, root):
    config = read_toml(path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners, specs = [], []
    for include in includes:
        included = read_config(os.path.join(root, include), root)
        corners += included["corners"]
        specs += included["specs"]
    corners += config.get("corner", [])
    specs += config.get("spec", [])
    name = config.get("name", os.path.splitext(os.path.basename(path))[0])
    return {"name": name, "corners": corners, "specs": specs}


def spec_conditions(spec, corners):
    names = spec.get("corners", [corner["name"] for corner in corners])
    at = spec.get("at", {})
    unknown = sorted(set(at) - {"temp"})
    if unknown:
        raise DatasheetError(f"row {spec['name']} sweeps {', '.join(unknown)}, "
                             "which the datasheet has no column for")
    by_name = {corner["name"]: corner for corner in corners}
    conditions = []
    for name in names:
        if name not in by_name:
            raise DatasheetError(f"row {spec['name']} names corner {name}, which is not defined")
        for temp in at.get("temp", [by_name[name]["temp"]]):
            conditions.append((name, float(temp)))
    return conditions


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "none"


# ----------------------------------------------------------------------
# Sign-off run
# ----------------------------------------------------------------------

def read_report(run):
    path = os.path.join(run, "report.json")
    try:
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
        stamp = os.stat(path).st_mtime
    except FileNotFoundError:
        raise DatasheetError(f"no report.json in {run}; the sign-off run did not finish")
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path} is unreadable ({error})")
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path} holds no verdict")
    when = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)
    verdict = "SIGNOFF " + report["verdict"].upper()
    not_run = report.get("not_run") or []
    checks = [name for name in report.get("checks") or {} if name not in not_run]
    if not_run and checks:
        verdict += f" (only {', '.join(checks)} run)"
    return {"name": report.get("name"), "verdict": verdict,
            "date": when.strftime("%Y-%m-%d %H:%M UTC")}


def read_values(path):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"no values.csv at {path}")
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path} is unreadable ({error})")
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} line 1: header is not {','.join(VALUES_HEADER)}")

    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {line_number}: {len(fields)} fields, "
                                 f"expected {len(VALUES_HEADER)}")
        row, where, value, unit, _netlist = (field.strip() for field in fields)
        if not re.fullmatch(r"\w+", row) or not where:
            raise DatasheetError(f"{path} line {line_number}: no row name or no condition")
        try:
            figure = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {line_number}: value '{value}' is not a number")
        if figure != figure or figure in (float("inf"), float("-inf")):
            raise DatasheetError(f"{path} line {line_number}: value '{value}' is not finite")
        values.setdefault(row, {})[where] = (figure, unit)
    return values


def read_table(path, specs):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.rstrip("\n") for line in handle if line.startswith("|")]
    except FileNotFoundError:
        raise DatasheetError(f"no table.md at {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is unreadable ({error})")
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no table")

    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path}: the table has no Row or no Status column")
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    if len(rows) != len(specs):
        raise DatasheetError(f"{path} holds {len(rows)} rows, the configuration {len(specs)}")

    statuses = {}
    for spec, row in zip(specs, rows):
        label = row[header.index("Row")]
        if label not in (spec["name"], spec.get("about")):
            raise DatasheetError(f"{path}: row '{label}' stands where the configuration "
                                 f"has {spec['name']}")
        statuses[spec["name"]] = row[header.index("Status")]
    return statuses


def parse_where(where, corners):
    words = where.split()
    names = {corner["name"]: corner for corner in corners}
    if not words or words[0] not in names:
        return None
    temp = float(names[words[0]]["temp"])
    for word in words[1:]:
        key, _, value = word.partition("=")
        if key != "temp":
            return None
        try:
            temp = float(value)
        except ValueError:
            return None
    return (words[0], temp)


def figure_values(config, values):
    table = {}
    for spec in config["specs"]:
        for where, (value, unit) in values.get(spec["name"], {}).items():
            condition = parse_where(where, config["corners"])
            if condition is None:
                continue
            key = (spec["figure"], condition)
            table.setdefault(key, (value, unit))
    return table


# ----------------------------------------------------------------------
# Other inputs
# ----------------------------------------------------------------------

def read_lef(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"LEF {path} is unreadable ({error})")
    macro = re.search(r"^\s*MACRO\s+(\S+)", text, re.MULTILINE)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.MULTILINE)
    if not macro or not size:
        raise DatasheetError(f"LEF {path} has no MACRO or no SIZE")
    pins = []
    straps = []
    for pin in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.MULTILINE | re.DOTALL):
        direction = re.search(r"DIRECTION\s+(\w+)", pin.group(2))
        use = re.search(r"USE\s+(\w+)", pin.group(2))
        pins.append((pin.group(1), direction.group(1).lower() if direction else "",
                     use.group(1).lower() if use else "signal"))
        for port in re.finditer(r"LAYER\s+TopMetal1\s*;(.*?)(?=LAYER|END)", pin.group(2), re.DOTALL):
            for rect in re.finditer(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)",
                                    port.group(1)):
                straps.append((float(rect.group(2)), float(rect.group(4)), pin.group(1)))
    return {"name": macro.group(1), "width": float(size.group(1)),
            "height": float(size.group(2)), "pins": pins, "straps": sorted(straps)}


def read_cells(lef_dir):
    cells = []
    for name in CELL_ORDER:
        path = os.path.join(lef_dir, name + ".lef")
        if not os.path.isfile(path):
            raise DatasheetError(f"no LEF of {name} at {path}")
        cells.append(read_lef(path))
    return cells


def read_ballast(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"no ballast report at {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"ballast report {path} is unreadable ({error})")

    origin = re.search(r"on (\d{4}-\d\d-\d\d) at commit (\w+)", " ".join(lines[:6]))
    header_at = next((k for k, line in enumerate(lines) if line.split()[:2] == ["Cell", "Device"]),
                     None)
    if origin is None or header_at is None or header_at < 1:
        raise DatasheetError(f"ballast report {path} has no date, commit or device table")

    # Simple table columns are read from the ruler above the header
    ruler = lines[header_at - 1]
    spans = [match.span() for match in re.finditer(r"=+", ruler)]
    names = [lines[header_at][start:end].strip() for start, end in spans]
    needed = ("Cell", "Device", "Typical", "Island strap", "Difference (%)", "Verdict")
    if any(name not in names for name in needed):
        raise DatasheetError(f"ballast report {path} lacks a column of {', '.join(needed)}")
    devices = []
    for line in lines[header_at + 2:]:
        if line.startswith("="):
            break
        cells = dict(zip(names, (line[start:end if k < len(spans) - 1 else None].strip()
                                 for k, (start, end) in enumerate(spans))))
        devices.append({name: cells[name] for name in needed})
    if not devices:
        raise DatasheetError(f"ballast report {path} lists no device")
    return {"date": origin.group(1), "commit": origin.group(2), "devices": devices}


def read_pending(path, name):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"no pending list at {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"pending list {path} is unreadable ({error})")
    rows = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        owner = key.split(":")[0]
        if fnmatch.fnmatch(name, owner):
            rows.append((key, reason.strip()))
        elif not owner.startswith(name) and CELL_WORDS.search(line):
            rows.append((key, reason.strip()))
    return rows


# Figures of the kit pairs from the table of the kit choice, by cell. A
# choice without a table gives none; a table that cannot be read fails.
def read_kit_table(path):
    if not path or not os.path.isfile(path):
        return {}
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"kit choice {path} is unreadable ({error})")
    header_at = next((k for k, line in enumerate(lines) if line.split()[:1] == ["Cell"]), None)
    if header_at is None:
        return {}
    if header_at < 1 or not lines[header_at - 1].startswith("="):
        raise DatasheetError(f"kit choice {path}: the Cell header has no ruler above it")
    spans = [match.span() for match in re.finditer(r"=+", lines[header_at - 1])]
    names = [lines[header_at][start:end].strip().split(" ")[0] for start, end in spans]
    table = {}
    for line_number, line in enumerate(lines[header_at + 2:], start=header_at + 3):
        if line.startswith("="):
            break
        cells = [line[start:end if k < len(spans) - 1 else None].strip()
                 for k, (start, end) in enumerate(spans)]
        figures = {}
        for name, text in zip(names[1:], cells[1:]):
            try:
                figures[name] = float(text)
            except ValueError:
                raise DatasheetError(f"kit choice {path} line {line_number}: {name} '{text}' "
                                     "is not a number")
        table[cells[0]] = figures
    unknown = sorted(set(table) - set(KIT_CELLS))
    if unknown or "swing_v" not in names:
        raise DatasheetError(f"kit choice {path}: the table has no swing_v column or names "
                             f"{', '.join(unknown)}, which is no kit output cell")
    return table


# The kit cell of the kit bench, which both of its instances must name
def kit_bench_cell(path):
    try:
        with open(path, encoding="utf-8") as handle:
            deck = handle.read()
    except OSError as error:
        raise DatasheetError(f"kit bench {path} is unreadable ({error})")
    named = set(re.findall(r"^X\S*\s[^\n]*\b(sg13g2_IOPad\w+)\s*$", deck,
                           re.IGNORECASE | re.MULTILINE))
    if len(named) != 1:
        raise DatasheetError(f"kit bench {path} names {len(named)} kit cells, one expected")
    return named.pop()


# Figures that one run of a bench printed, by name. A missing log gives
# none; a figure printed twice or not as a number fails.
def read_run_log(run, bench, point):
    path = os.path.join(run, "spec", bench, point, "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        return {}
    except OSError as error:
        raise DatasheetError(f"{path} is unreadable ({error})")
    printed = {}
    for line_number, line in enumerate(lines, start=1):
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in [name for name, _, _ in DRIVE_FIGURES]:
            continue
        name, text = match.groups()
        if name in printed:
            raise DatasheetError(f"{path} line {line_number}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {line_number}: {name} '{text}' is not a number")
        if value != value or value in (float("inf"), float("-inf")) or value <= 0:
            raise DatasheetError(f"{path} line {line_number}: {name} '{text}' is no resistance")
        printed[name] = value
    return printed


# An reStructuredText fragment, taken as written without its comment lines
def read_fragment(path):
    if not path or not os.path.isfile(path):
        return None
    with open(path, encoding="utf-8") as handle:
        lines = [line.rstrip() for line in handle if not line.startswith("..")]
    return "\n".join(lines).strip() or None


# ----------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------

def number(value):
    value = float(value)
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:g}"


def figure_text(value):
    if value == int(value):
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 10:
        return f"{value:.2f}"
    return f"{value:.3f}"


def temp_text(temp):
    return f"{number(temp)} C"


def condition_label(condition):
    return f"{condition[0]}, {temp_text(condition[1])}"


def simple_table(header, rows):
    rows = [[str(cell) if str(cell) else " " for cell in row] for row in rows]
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    ruler = "  ".join("=" * width for width in widths)
    lines = [ruler, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(),
             ruler]
    for row in rows:
        lines.append("  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip())
    lines.append(ruler)
    return "\n".join(lines)


def wrap(text, width=78):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    if line:
        lines.append(line)
    return "\n".join(lines)


class Document:
    def __init__(self):
        self.parts = []

    def title(self, text, rule="="):
        self.parts.append(f"{text}\n{rule * len(text)}")

    def paragraph(self, text):
        self.parts.append(wrap(text))

    def table(self, header, rows):
        self.parts.append(simple_table(header, rows))

    # Long reasons do not fit a simple table, so they go in a list table
    def list_table(self, header, rows, widths):
        lines = [".. list-table::", "   :header-rows: 1",
                 "   :widths: " + " ".join(str(width) for width in widths), ""]
        for row in [header] + rows:
            for k, cell in enumerate(row):
                text = wrap(str(cell), 66).replace("\n", "\n       ")
                lines.append(("   * - " if k == 0 else "     - ") + text)
        self.parts.append("\n".join(lines))

    def raw(self, text):
        self.parts.append(text)

    def text(self):
        return "\n\n".join(self.parts) + "\n"


# ----------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------

def run_note(run):
    commit = f" at commit {run['commit']}" if run.get("commit") else ""
    return f"Figures from the signoff run of {run['date']}{commit}, verdict {run['verdict']}."


def cells_section(doc, cells, corners):
    doc.title("1. Cells, pins and supplies")
    doc.paragraph("The library holds the cells below. Sizes are those of the committed LEF, "
                  "and every cell has the same height so that the cells abut into a row.")
    doc.table(["Cell", "Function", "Width (um)", "Height (um)", "Area (um2)"],
              [[cell["name"], CELL_FUNCTIONS[cell["name"]], f"{cell['width']:.2f}",
                f"{cell['height']:.2f}", f"{cell['width'] * cell['height']:.1f}"]
               for cell in cells])

    groups = []
    for cell in cells:
        for group in groups:
            if group["pins"] == cell["pins"]:
                group["names"].append(cell["name"])
                break
        else:
            groups.append({"names": [cell["name"]], "pins": cell["pins"]})
    labels = ["slices" if all(name.startswith("bdrv_slice_") for name in group["names"])
              and len(group["names"]) > 1 else ", ".join(group["names"]) for group in groups]
    pin_names = []
    for cell in cells:
        for pin, _direction, _use in cell["pins"]:
            if pin not in pin_names:
                pin_names.append(pin)
    rows = []
    for pin in pin_names:
        use = next(use for cell in cells for name, _, use in cell["pins"] if name == pin)
        row = [pin, use]
        for group in groups:
            row.append(next((direction for name, direction, _ in group["pins"] if name == pin), ""))
        rows.append(row)
    doc.paragraph("The pins of every cell are listed below with the direction given in its LEF. "
                  "A blank entry means that the cell has no such pin.")
    doc.table(["Pin", "Use"] + labels, rows)

    straps_table(doc, cells)

    doc.paragraph("The driver runs on the 3.3 V thick-oxide devices of the kit from IOVDD, "
                  "and D is a core-level input on VDD. The supplies range over the corners "
                  "below.")
    typical = next((corner for corner in corners if corner["name"] == "tt"), corners[0])
    supply_rows = []
    for supply, key in (("IOVDD", "iovdd"), ("VDD", "vdd")):
        levels = [corner["params"][key] if key != "vdd" else corner["vdd"] for corner in corners]
        nominal = typical["params"][key] if key != "vdd" else typical["vdd"]
        supply_rows.append([supply, f"{nominal:.2f} V",
                            f"{min(levels):.2f} V to {max(levels):.2f} V"])
    supply_rows.append(["IOVSS, VSS", "0 V", "0 V"])
    doc.table(["Supply", "Nominal", "Range"], supply_rows)

    doc.paragraph("Every figure of this datasheet is simulated on the RC-extracted netlist of "
                  "its cell at the corners below. The tt corner is also run at -40 C and 125 C "
                  "for the rows that the specification gives over temperature.")
    doc.table(["Corner", "Process", "VDD", "IOVDD", "Temperature"],
              [[corner["name"], corner["process"], f"{corner['vdd']:.2f} V",
                f"{corner['params']['iovdd']:.2f} V", temp_text(corner["temp"])]
               for corner in corners])


def straps_table(doc, cells):
    first = cells[0]
    same = [cell["name"] for cell in cells if cell["straps"] == first["straps"]]
    others = [cell["name"] for cell in cells if cell["straps"] != first["straps"]]
    if not first["straps"]:
        raise DatasheetError(f"the LEF of {first['name']} has no TopMetal1 pin")
    doc.paragraph("Every supply and pad pin has a TopMetal1 strap across the full cell width, "
                  "at the heights below from the bottom edge. A block reaches each strap with "
                  "a TopMetal2 strap of the same net laid exactly over it, at the same offsets, "
                  "joined to it by rows of TopVia2. Every strap is at least 2.0 um wide and at "
                  "least 2.0 um from the next, as TopMetal2 and its TopVia2 need. The straps "
                  f"are those of {', '.join(same)}.")
    rows = []
    for index, (y0, y1, net) in enumerate(first["straps"]):
        above = first["straps"][index + 1][0] - y1 if index + 1 < len(first["straps"]) else None
        rows.append([net, f"{y0:.3f}", f"{y1:.3f}", f"{y1 - y0:.3f}",
                     f"{above:.3f}" if above is not None else ""])
    doc.table(["Net", "Bottom (um)", "Top (um)", "Width (um)", "Space above (um)"], rows)
    if others:
        doc.paragraph(f"The straps of {', '.join(others)} differ from these, as their LEF gives.")


def bench_specs(config, bench):
    return [spec for spec in config["specs"]
            if spec.get("figure", "").split(".")[0] == bench and not spec.get("stretch")]


def bench_conditions(config, specs, figures):
    conditions = set()
    for spec in specs:
        conditions.update(spec_conditions(spec, config["corners"]))
    for figure, condition in figures:
        if any(spec["figure"] == figure for spec in specs):
            conditions.add(condition)
    corner_order = [corner["name"] for corner in config["corners"]]
    return sorted(conditions, key=lambda item: (corner_order.index(item[0]), item[1]))


def worst_status(specs, statuses):
    found = [statuses.get(spec["name"], "") for spec in specs]
    for status in ("missed", "not measured", "met"):
        if any(item.startswith(status) for item in found):
            return status
    return found[0] if found else ""


def figure_rows(config, bench, figures, statuses, extra=None):
    specs = bench_specs(config, bench)
    conditions = bench_conditions(config, specs, figures)
    names = []
    for spec in specs:
        name = spec["figure"].split(".", 1)[1]
        if name not in names:
            names.append(name)
    if bench.startswith("tx_"):
        names = [name for name in SLICE_FIGURES if name in names] + \
                [name for name in names if name not in SLICE_FIGURES]

    rows = []
    for name in names:
        figure = f"{bench}.{name}"
        rows_of_figure = [spec for spec in specs if spec["figure"] == figure]
        unit = rows_of_figure[0].get("unit", "")
        general = [spec for spec in rows_of_figure if "corners" not in spec and "at" not in spec]
        limit = limit_text(general[0]) if general else limit_text(rows_of_figure[0])
        row = [FIGURE_NAMES.get(name, name), unit]
        for condition in conditions:
            value = figures.get((figure, condition))
            row.append(figure_text(value[0]) if value else NOT_MEASURED)
        row.append(limit)
        if extra:
            row.append(extra(name))
        row.append(worst_status(rows_of_figure, statuses))
        rows.append(row)
    return conditions, rows


def slice_section(doc, config, figures, statuses, run, kit_choice):
    doc.title("2. Slice figures")
    doc.paragraph("The tx benches drive D with a 20 ns high and low level followed by a 1010 "
                  "burst at 100 Mb/s, and measure the figures defined below between PADP and "
                  "PADN.")
    definitions = []
    for name in SLICE_FIGURES:
        about = next((spec.get("about") for spec in config["specs"]
                      if spec.get("figure", "").endswith("." + name) and spec.get("about")), "")
        definitions.append([FIGURE_NAMES[name], about])
    doc.table(["Figure", "Definition"], definitions)

    limits = []
    for name in SLICE_FIGURES:
        seen = {}
        for style in STYLES:
            for spec in bench_specs(config, f"tx_{style}"):
                if spec["figure"].split(".", 1)[1] != name:
                    continue
                conditions = spec_conditions(spec, config["corners"])
                if "corners" not in spec and "at" not in spec:
                    scope = "every corner"
                else:
                    temps = sorted({temp for _, temp in conditions})
                    corners = sorted({corner for corner, _ in conditions})
                    span = temp_text(temps[0]) if len(temps) == 1 else \
                        f"{number(temps[0])} to {temp_text(temps[-1])}"
                    scope = f"{', '.join(corners)}, {span}"
                key = (limit_text(spec), scope)
                seen.setdefault(key, []).append(style)
        for (limit, scope), styles in seen.items():
            unit = next(spec.get("unit", "") for spec in config["specs"]
                        if spec.get("figure", "").endswith("." + name))
            which = "every style" if len(styles) == len(STYLES) else ", ".join(styles)
            limits.append([FIGURE_NAMES[name], f"{limit} {unit}", scope, which])
    corner_temps = {(corner["name"], float(corner["temp"])) for corner in config["corners"]}
    swept = [style for style in STYLES
             if any(condition not in corner_temps
                    for spec in bench_specs(config, f"tx_{style}")
                    for condition in spec_conditions(spec, config["corners"]))]
    if swept:
        which = " and ".join(swept)
        verb, tables = ("is", "its table has") if len(swept) == 1 else ("are", "their tables have")
        doc.paragraph("The specification holds every slice to the limits below after "
                      f"extraction. Only {which} {verb} specified over temperature at the "
                      f"typical corner, so only {tables} the extra temperature columns.")
    else:
        doc.paragraph("The specification holds every slice to the limits below after "
                      "extraction.")
    if limits:
        doc.table(["Figure", "Limit", "Conditions", "Styles"], limits)

    kit_at = ("tt", 27.0)
    kit_label = f"Kit cell ({condition_label(kit_at)})"

    def kit_value(name):
        value = figures.get((f"{KIT_BENCH}.{name}", kit_at))
        return figure_text(value[0]) if value else NOT_MEASURED

    for section, style in enumerate(STYLES, start=1):
        doc.title(f"2.{section} bdrv_slice_{style}", "-")
        conditions, rows = figure_rows(config, f"tx_{style}", figures, statuses, kit_value)
        if not rows:
            doc.paragraph(f"No row of the specification covers bdrv_slice_{style}.")
            continue
        doc.paragraph(f"The figures of bdrv_slice_{style} are given below at every condition of "
                      "its rows, beside the nearest kit output cell measured by the same bench. "
                      "The limit column gives the limit that holds at every corner.")
        doc.table(["Figure", "Unit"] + [condition_label(item) for item in conditions]
                  + ["Limit", kit_label, "Status"], rows)
        doc.paragraph(run_note(run))

    doc.title(f"2.{len(STYLES) + 1} Nearest kit cell", "-")
    kit_specs = [spec for spec in config["specs"]
                 if spec.get("figure", "").startswith(KIT_BENCH + ".")]
    kit_conditions = sorted({condition for spec in kit_specs
                             for condition in spec_conditions(spec, config["corners"])},
                            key=lambda item: item[1])
    if kit_choice:
        doc.raw(kit_choice)
    if not kit_specs:
        doc.paragraph("No row of the specification measures a kit cell.")
        return
    doc.paragraph("The kit comparison drives two sg13g2_io output cells with D and its "
                  "complement into the same load, and gates nothing. Its figures are below.")
    rows = []
    for spec in kit_specs:
        name = spec["figure"].split(".", 1)[1]
        row = [FIGURE_NAMES.get(name, name), spec.get("unit", "")]
        for condition in kit_conditions:
            value = figures.get((spec["figure"], condition))
            row.append(figure_text(value[0]) if value else NOT_MEASURED)
        rows.append(row)
    doc.table(["Figure", "Unit"] + [condition_label(item) for item in kit_conditions], rows)
    doc.paragraph(run_note(run))


def nearest_kit(swing, kit_table):
    if swing is None or not kit_table:
        return None
    return min(sorted(kit_table), key=lambda cell: abs(kit_table[cell]["swing_v"] - swing))


def row_section(doc, config, figures, statuses, run, kit_table, bench_cell, drive):
    doc.title(f"3. Drive row {ROW_CELL}")
    doc.paragraph(f"{ROW_CELL} is bdrv_bias followed by two typeb slices, abutted, with VBIAS "
                  f"inside and one D pin. Its bench {ROW_BENCH} loads it with bdrv_term and the "
                  "standard load and measures the figures of the slice benches, with the limits "
                  "of the row.")
    swing = figures.get((f"{ROW_BENCH}.swing_v", TYPICAL))
    chosen = nearest_kit(swing[0] if swing else None, kit_table)
    kit_at = condition_label(TYPICAL)

    if chosen is None:
        doc.paragraph("No kit pair is set beside the row, because its swing at "
                      f"{kit_at} or the swings of the kit pairs were not measured.")
    else:
        others = [f"{abs(kit_table[cell]['swing_v'] - swing[0]):.3f} V for "
                  f"{cell.replace('sg13g2_IOPadOut', '')}"
                  for cell in KIT_CELLS if cell in kit_table and cell != chosen]
        source = ("the figures of the same run" if chosen == bench_cell else
                  "the figures of the kit choice table, which were measured with ideal 50 ohm "
                  "arms in place of bdrv_term")
        doc.paragraph(f"The nearest kit pair is {chosen}, chosen as for the slice among the pairs "
                      f"of the kit choice table by settled swing at {kit_at}. Its swing is "
                      f"{abs(kit_table[chosen]['swing_v'] - swing[0]):.3f} V from the row's "
                      f"{figure_text(swing[0])} V, against {' and '.join(others)}. The kit column "
                      f"gives {source}.")

    def kit_value(name):
        if chosen is None:
            return NOT_MEASURED
        if chosen == bench_cell:
            value = figures.get((f"{KIT_BENCH}.{name}", TYPICAL))
            return figure_text(value[0]) if value else NOT_MEASURED
        value = kit_table[chosen].get(name)
        return figure_text(value) if value is not None else NOT_MEASURED

    conditions, rows = figure_rows(config, ROW_BENCH, figures, statuses, kit_value)
    if not rows:
        doc.paragraph(f"No row of the specification covers {ROW_CELL}.")
    else:
        label = f"{chosen} ({kit_at})" if chosen else f"Kit pair ({kit_at})"
        doc.paragraph(f"The figures of {ROW_CELL} are given below at every condition of its "
                      "rows. The limit column gives the limit that holds at every corner.")
        doc.table(["Figure", "Unit"] + [condition_label(item) for item in conditions]
                  + ["Limit", label, "Status"], rows)
        doc.paragraph(run_note(run))

    doc.paragraph(f"The output resistance of each pad is read at {kit_at} from two operating "
                  "points with D static and the pad forced to two levels, 0.8 and 0.7 of IOVDD "
                  "for the pull-up and 0.2 and 0.3 of IOVDD for the pull-down. The resistance "
                  "is the change of the level over the change of the rail current that the "
                  "driving device of that pad carries, so the termination and the other pad "
                  "do not enter it. It is the slope about the settled level, which is higher "
                  "than the level over the current that sets the swing. The figures are given "
                  "below in ohm.")
    rows = []
    for pad in ("PADP", "PADN"):
        row = [pad]
        for pull in ("up", "down"):
            name = next(name for name, which, kind in DRIVE_FIGURES if which == pad and kind == pull)
            row.append(f"{drive[name]:.1f}" if name in drive else NOT_MEASURED)
        rows.append(row)
    doc.table(["Pad", "Pull-up (ohm)", "Pull-down (ohm)"], rows)


def block_section(doc, config, figures, statuses, run):
    doc.title("4. Bias cell and termination")
    doc.paragraph("bdrv_bias holds VBIAS at IOVDD through an rppd resistor and decouples it to "
                  "IOVSS with a thick-oxide MOS capacitor. bdrv_term places two rppd arms of "
                  "about 50 ohm from PADP and PADN to the centre tap CT. Each is measured by its "
                  "own bench on its extracted netlist.")
    blocks = (("bias", "bdrv_bias"), ("term", "bdrv_term"))
    for section, (bench, cell) in enumerate(blocks, start=1):
        doc.title(f"4.{section} {cell}", "-")
        conditions, rows = figure_rows(config, bench, figures, statuses)
        if not rows:
            doc.paragraph(f"No row of the specification covers {cell}.")
            continue
        doc.paragraph(f"The figures of {cell} are given below.")
        doc.table(["Figure", "Unit"] + [condition_label(item) for item in conditions]
                  + ["Limit", "Status"], rows)
        definitions = []
        for spec in bench_specs(config, bench):
            name = spec["figure"].split(".", 1)[1]
            if spec.get("about"):
                definitions.append([FIGURE_NAMES.get(name, spec["figure"]),
                                    DEFINITIONS.get(name, spec["about"])])
        if definitions:
            doc.paragraph("The figures are defined as follows.")
            doc.table(["Figure", "Definition"], definitions)
        doc.paragraph(run_note(run))


def ballast_section(doc, ballast):
    doc.title("5. Ballast")
    doc.paragraph("The ballast of every ballasted slice and range variant is recomputed from "
                  "its GDS and compared with the resistance that the RC extraction gives "
                  "between the drains and the island straps of each half, in the report "
                  f'"{BALLAST_TITLE}" of {ballast["date"]} at commit {ballast["commit"]}. '
                  "The typical figure must agree with the extraction within 15 percent. "
                  "Its device table is summarised below, one line per cell where both halves "
                  "agree, resistances in ohm.")
    rows, seen = [], {}
    for device in ballast["devices"]:
        figures = (device["Typical"], device["Island strap"], device["Difference (%)"],
                   device["Verdict"])
        seen.setdefault((device["Cell"], figures), []).append(device["Device"])
    for (cell, figures), devices in seen.items():
        which = "both halves" if len(devices) == 2 else ", ".join(devices)
        rows.append([cell, which, *figures])
    doc.table(["Cell", "Devices", "Typical", "Extracted", "Difference (%)", "Verdict"], rows)


def pictures_section(doc, cells, images, out_dir, run):
    doc.title("6. Layout and waveform")
    doc.paragraph("The layout of every cell is shown below as built, with all layers of the kit's "
                  "layer table. PADP lies at the top and PADN at the bottom of every cell.")
    for cell in cells:
        path = os.path.join(images, cell["name"] + ".png")
        if not os.path.isfile(path):
            raise DatasheetError(f"no picture of {cell['name']} at {path}; run gen/pictures.py")
        doc.raw(f".. figure:: {os.path.relpath(path, out_dir)}\n   :alt: {cell['name']}\n\n"
                f"   {cell['name']}, {cell['width']:.2f} um by {cell['height']:.2f} um")

    wave = os.path.join(images, "tx_typeb_tt.png")
    if not os.path.isfile(wave):
        raise DatasheetError(f"no waveform plot at {wave}; run gen/pictures.py")
    doc.paragraph("The waveform below is the tx_typeb bench at tt, 27 C, rerun from the deck and "
                  "extracted netlist of the signoff run with D, PADP and PADN written out. D "
                  "swings on VDD and the pads swing about the centre tap on IOVDD.")
    caption = wrap(f"D, PADP and PADN of bdrv_slice_typeb at tt, 27 C. {run_note(run)}", 75)
    doc.raw(f".. figure:: {os.path.relpath(wave, out_dir)}\n   :alt: tx_typeb waveform\n\n"
            + "\n".join("   " + line for line in caption.split("\n")))


def pending_section(doc, pending, load_note):
    doc.title("7. Limits and pending items")
    doc.paragraph(load_note)
    doc.paragraph("The slice carries at most 18 mA of DC current in its output path. A row whose "
                  "slices are driven with different data carries contention current on its pad "
                  "straps and is outside this rating. Nothing in this release claims ESD "
                  "robustness, so the ballast is given as layout and resistance only.")
    if pending:
        doc.paragraph("The items below are not met or not built yet and stand in the project's "
                      "pending list.")
        doc.list_table(["Item", "Reason"],
                       [[f"``{key}``", reason] for key, reason in pending], (25, 75))
    else:
        doc.paragraph("No item of these cells stands in the project's pending list.")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(prog="gen/datasheet.py",
                                     description="Writes the bdrv datasheet from a sign-off run")
    parser.add_argument("run", help="sign-off run folder with report.json and spec/")
    parser.add_argument("--config", default="signoff/bdrv.toml")
    parser.add_argument("--lef", default="lef", help="folder of the committed LEF")
    parser.add_argument("--ballast", default="doc/ballast.rst")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--images", default="doc/img")
    parser.add_argument("--kit-choice", default="doc/kit_choice.rst")
    parser.add_argument("--kit-bench", default="benches/kit_tx.sp",
                        help="kit deck whose cell the run's kit figures belong to")
    parser.add_argument("--bench", default="benches/tx_typeb.sp",
                        help="tx deck whose load the limits section describes")
    parser.add_argument("--commit", help="commit of the sign-off run")
    parser.add_argument("--out", default="doc/datasheet.rst")
    return parser.parse_args()


def load_note(bench):
    try:
        with open(bench, encoding="utf-8") as handle:
            deck = handle.read()
    except OSError as error:
        raise DatasheetError(f"tx bench {bench} is unreadable ({error})")
    if LOAD_CELLS.search(deck):
        return ("The tx benches load the slice with bdrv_term and feed VBIAS from bdrv_bias, "
                "with the centre tap on 10 pF and 2 pF on each pad.")
    return ("The tx benches still load the slice with ideal 50 ohm arms in place of bdrv_term "
            "and hold VBIAS at IOVDD with a source in place of bdrv_bias, with the centre "
            "tap on 10 pF and 2 pF on each pad.")


def build(options):
    root = os.path.dirname(os.path.abspath(options.config))
    root = os.path.dirname(root) if os.path.basename(root) == "signoff" else root
    config = read_config(options.config, root)
    if not config["corners"]:
        raise DatasheetError(f"{options.config} defines no corner")

    run = read_report(options.run)
    if run["name"] not in (None, config["name"]):
        raise DatasheetError(f"{options.run} is a run of {run['name']}, not of {config['name']}")
    run["commit"] = options.commit
    values = read_values(os.path.join(options.run, "spec", "values.csv"))
    statuses = read_table(os.path.join(options.run, "spec", "table.md"), config["specs"])
    figures = figure_values(config, values)

    cells = read_cells(options.lef)
    ballast = read_ballast(options.ballast)
    pending = read_pending(options.pending, config["name"])
    kit_choice = read_fragment(options.kit_choice)
    kit_table = read_kit_table(options.kit_choice)
    bench_cell = kit_bench_cell(options.kit_bench)
    drive = read_run_log(options.run, ROW_BENCH, TYPICAL[0])
    note = load_note(options.bench)
    out_dir = os.path.dirname(os.path.abspath(options.out))

    doc = Document()
    doc.raw(".. Generated by gen/datasheet.py from a signoff run. A change made here is lost\n"
            "   at the next run.")
    doc.title("bdrv output driver datasheet")
    doc.paragraph("bdrv is a library of differential output driver slices for IHP SG13G2. Each "
                  "slice holds two cascoded push-pull halves on the 3.3 V thick-oxide devices, "
                  "driving PADP and PADN from one core-level input D through its own level-up "
                  "stage. The four slice styles differ only in how the output drains reach the "
                  "pad, from plain contacted drains to ballasted drains with islands. A bias "
                  "cell and a 100 ohm termination abut the slices in a row.")
    commit = f" at commit {run['commit']}" if run["commit"] else ""
    doc.paragraph("This datasheet is generated by gen/datasheet.py, and its pictures by "
                  f"gen/pictures.py, from the signoff run of {run['date']}{commit} on the "
                  f"{config['name']} configuration. The verdict of that run is {run['verdict']}.")
    cells_section(doc, cells, config["corners"])
    slice_section(doc, config, figures, statuses, run, kit_choice)
    row_section(doc, config, figures, statuses, run, kit_table, bench_cell, drive)
    block_section(doc, config, figures, statuses, run)
    ballast_section(doc, ballast)
    pictures_section(doc, cells, options.images, out_dir, run)
    pending_section(doc, pending, note)
    return doc.text()


def main():
    options = arguments()
    try:
        text = build(options)
    except DatasheetError as error:
        print(f"datasheet: ERROR {error}", file=sys.stderr)
        return 1

    # Written through a temporary file, so a failed run leaves the old datasheet
    temporary = options.out + ".tmp"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(temporary, options.out)
    print(f"datasheet: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
