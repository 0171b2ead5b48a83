# ======================================================================
# swing_hand.py          Settled swing against the on-resistance divider
# ======================================================================

import math
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "checks"))
from common import CheckError, Parser, guarded  # noqa: E402

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

# Standard load across PADP and PADN (ohm)
LOAD_OHMS  = 100.0

# The bench and the divider solve the same settled circuit and agree
# within 0.1 percent at tt. The limit leaves room for a drawn termination
# in place of the ideal arms, and still catches a halved load (about 40
# percent) or a factor of two.
TOLERANCE  = 0.10

# Magic writes wire pieces of micro-ohms, which stall ngspice. They are
# raised to this value, as signoff and the characteriser raise them.
LEAST_OHMS = 0.05

SWEEP_STEP_VOLTS = 0.01
TIMEOUT_SECONDS  = 300
MAX_ITERATIONS   = 200
SETTLED_VOLTS    = 1e-7

PORTS      = "D PADP PADN VBIAS IOVDD IOVSS VDD VSS"
OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
NUMBER     = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


# ----------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------

def read_corner(path, name):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"limits file {path} is unreadable ({error})")
    for corner in limits.get("corner", []):
        if corner.get("name") == name:
            try:
                return {"process": corner["process"], "vdd": float(corner["vdd"]),
                        "temp": float(corner["temp"]),
                        "iovdd": float(corner["params"]["iovdd"]),
                        "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}
            except (KeyError, TypeError, ValueError) as error:
                raise CheckError(f"corner {name} of {path} is incomplete ({error})")
    raise CheckError(f"limits file {path} has no corner {name}")


# Models, temperature and supplies, as signoff's run decks have them
def header(corner):
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/ngspice/models")
    process = corner["process"]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 num_threads=1",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
        f".param iovdd={corner['iovdd']:g}",
    ])


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def solvable_netlist(source, target, cell):
    if not os.path.isfile(source):
        raise CheckError(f"no netlist at {source}")
    with open(source) as handle:
        lines = handle.read().splitlines()

    ports = None
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = " ".join(words[2:])
    if ports is None:
        raise CheckError(f"netlist {source} holds no subcircuit {cell}")
    if ports != PORTS:
        raise CheckError(f"subcircuit {cell} has ports '{ports}', expected '{PORTS}'")

    write_raised(lines, target)


# Neighbour cells of the bench (bias cell and termination), copied with
# the same raised resistors
def neighbour_netlists(sources, folder):
    targets = []
    for index, source in enumerate(sources):
        if not os.path.isfile(source):
            raise CheckError(f"no netlist at {source}")
        with open(source) as handle:
            lines = handle.read().splitlines()
        if not any(line.split()[:1] and line.split()[0].lower() == ".subckt" for line in lines):
            raise CheckError(f"netlist {source} holds no subcircuit")
        target = os.path.join(folder, f"neighbour{index}.spice")
        write_raised(lines, target)
        targets.append(target)
    return targets


def write_raised(lines, target):
    raised = []
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "rR" and NUMBER.match(words[3]) \
                and float(words[3]) < LEAST_OHMS:
            words[3] = f"{LEAST_OHMS:g}"
            line = " ".join(words)
        raised.append(line)
    with open(target, "w") as handle:
        handle.write("\n".join(raised) + "\n")


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

def spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for name in OSDI_FILES:
            handle.write(f"osdi {osdi}/{name}\n")


# ngspice reads .spiceinit from HOME and the working folder, so both
# point at the run folder.
def run_ngspice(program, folder, deck, title):
    environment = dict(os.environ, HOME=folder, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run([program, "-b", deck], cwd=folder, env=environment,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True,
                             timeout=TIMEOUT_SECONDS)
    except FileNotFoundError:
        raise CheckError(f"no ngspice at {program}")
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice timed out after {TIMEOUT_SECONDS} s on {deck}")
    base = os.path.splitext(deck)[0]
    with open(os.path.join(folder, base + ".log"), "w") as handle:
        handle.write(run.stdout + run.stderr)

    errors = [line for line in run.stderr.splitlines() if "error" in line.lower()]
    if run.returncode != 0 or errors:
        reason = (errors or run.stderr.strip().splitlines() or ["no message"])[0]
        raise CheckError(f"ngspice exited {run.returncode} on {deck} ({reason})")
    if f"Circuit: {title}" not in run.stdout.splitlines():
        raise CheckError(f"ngspice did not read {deck}")
    return run.stdout


# ----------------------------------------------------------------------
# Pad sweeps
# ----------------------------------------------------------------------

# Both pads are forced to one swept voltage through their own sense
# sources. The halves share nothing but ideal supplies, so one sweep
# gives the pull-up of one pad and the pull-down of the other.
def sweep_deck(corner, netlist, cell):
    title = f"* pad sweeps of {cell}"
    lines = [
        title,
        header(corner),
        f'.include "{netlist}"',
        "",
        "VVDD    VDD    0      {vdd}",
        "VVSS    VSS    0      0",
        "VIOVDD  IOVDD  0      {iovdd}",
        "VIOVSS  IOVSS  0      0",
        "VVBIAS  VBIAS  IOVDD  0",
        "VD      D      0      {vdd}",
        f"XDUT    {PORTS} {cell}",
        "VPAD    PAD    0      0",
        "VSENSEP PAD    PADP   0",
        "VSENSEN PAD    PADN   0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc VPAD 0 {corner['iovdd']:g} {SWEEP_STEP_VOLTS:g}",
        "wrdata sweep_high.txt i(vsensep) i(vsensen)",
        "alter VD dc=0",
        f"dc VPAD 0 {corner['iovdd']:g} {SWEEP_STEP_VOLTS:g}",
        "wrdata sweep_low.txt i(vsensep) i(vsensen)",
        "quit",
        ".endc",
        ".end",
    ]
    return title, "\n".join(lines) + "\n"


# Pad voltage and the current that each pad sources, in rising order
def read_sweep(path, iovdd):
    name = os.path.basename(path)
    if not os.path.isfile(path):
        raise CheckError(f"ngspice wrote no {name}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split() != ["v-sweep", "i(vsensep)", "i(vsensen)"]:
        raise CheckError(f"{name} has no sweep header")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise CheckError(f"{name}, line {number}: unparsed row '{line.strip()}'")
        rows.append((values[0], -values[1], -values[2]))

    expected = round(iovdd / SWEEP_STEP_VOLTS) + 1
    rising = all(later[0] > earlier[0] for earlier, later in zip(rows, rows[1:]))
    if len(rows) != expected or not rising:
        raise CheckError(f"{name} holds {len(rows)} points, expected {expected} in rising order")
    return rows


def current_at(rows, column, volts):
    for earlier, later in zip(rows, rows[1:]):
        if earlier[0] <= volts <= later[0]:
            share = (volts - earlier[0]) / (later[0] - earlier[0])
            return earlier[column] + share * (later[column] - earlier[column])
    raise CheckError(f"{volts:.4f} V lies outside the sweep")


# ----------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------

# Pull-up and pull-down of one level, each as its chord resistance at
# the pad voltage that the divider gives. The divider is exact for chord
# resistances. An incremental dV/dI would also need the open-circuit
# voltage of each switch, because a switch near saturation is no resistor.
def divider(rows, iovdd, high_column, low_column, high_pad, low_pad, level):
    high_volts, low_volts = 0.75 * iovdd, 0.25 * iovdd
    for _ in range(MAX_ITERATIONS):
        sourced = current_at(rows, high_column, high_volts)
        sunk = -current_at(rows, low_column, low_volts)
        if sourced <= 0:
            raise CheckError(f"{high_pad} sources no current from IOVDD with D {level} "
                             f"({sourced * 1e3:.3f} mA at {high_volts:.3f} V)")
        if sunk <= 0:
            raise CheckError(f"{low_pad} sinks no current to IOVSS with D {level} "
                             f"({sunk * 1e3:.3f} mA at {low_volts:.3f} V)")
        up_ohms = (iovdd - high_volts) / sourced
        down_ohms = low_volts / sunk
        current = iovdd / (LOAD_OHMS + up_ohms + down_ohms)

        # Half steps keep the loop from oscillating where a switch nears
        # saturation and its chord resistance climbs steeply.
        next_high = 0.5 * (high_volts + iovdd - current * up_ohms)
        next_low = 0.5 * (low_volts + current * down_ohms)
        moved = max(abs(next_high - high_volts), abs(next_low - low_volts))
        if moved < SETTLED_VOLTS:
            return {"level": level, "high_pad": high_pad, "low_pad": low_pad,
                    "up_ohms": up_ohms, "down_ohms": down_ohms,
                    "high_volts": next_high, "low_volts": next_low,
                    "swing": iovdd * LOAD_OHMS / (LOAD_OHMS + up_ohms + down_ohms)}
        high_volts, low_volts = next_high, next_low
    raise CheckError(f"the divider with D {level} did not settle in {MAX_ITERATIONS} steps")


def hand_swing(options, corner, folder):
    netlist = os.path.join(folder, "slice.spice")
    solvable_netlist(options.netlist, netlist, options.cell)
    title, deck = sweep_deck(corner, netlist, options.cell)
    with open(os.path.join(folder, "sweep.sp"), "w") as handle:
        handle.write(deck)

    # Sweeps of an earlier run in the same folder must not be read again
    for name in ("sweep_high.txt", "sweep_low.txt"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    run_ngspice(options.ngspice, folder, "sweep.sp", title)

    iovdd = corner["iovdd"]
    high = divider(read_sweep(os.path.join(folder, "sweep_high.txt"), iovdd),
                   iovdd, 1, 2, "PADP", "PADN", "high")
    low = divider(read_sweep(os.path.join(folder, "sweep_low.txt"), iovdd),
                  iovdd, 2, 1, "PADN", "PADP", "low")
    return high, low


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

# The bench deck as signoff runs it: its title, the corner's header, the
# netlist and the rest of the deck
def bench_swing(options, corner, folder):
    if not os.path.isfile(options.deck):
        raise CheckError(f"no bench deck at {options.deck}")
    with open(options.deck) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise CheckError(f"bench deck {options.deck} is empty")
    title = lines[0]
    netlist = os.path.join(folder, "slice.spice")
    includes = [f'.include "{path}"' for path in
                [netlist] + neighbour_netlists(options.include, folder)]
    deck = "\n".join([title, header(corner)] + includes + lines[1:]) + "\n"
    with open(os.path.join(folder, "bench.sp"), "w") as handle:
        handle.write(deck)
    output = run_ngspice(options.ngspice, folder, "bench.sp", title)

    values = [line.split("=", 1)[1].strip() for line in output.splitlines()
              if re.match(r"^\s*swing_v\s*=", line)]
    if len(values) != 1:
        raise CheckError(f"the bench printed {len(values)} swing_v lines, exactly one expected")
    if not NUMBER.match(values[0]):
        raise CheckError(f"the bench printed swing_v = {values[0]}, which is no number")
    return float(values[0])


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def print_level(level):
    difference = level["swing"] if level["high_pad"] == "PADP" else -level["swing"]
    print(f"D {level['level']:<5}  {level['high_pad']} up {level['up_ohms']:8.2f} ohm"
          f"  {level['low_pad']} down {level['down_ohms']:8.2f} ohm"
          f"  {level['high_pad']} {level['high_volts']:6.4f} V"
          f"  {level['low_pad']} {level['low_volts']:6.4f} V"
          f"  PADP - PADN {difference:+7.4f} V")


def check(options):
    corner = read_corner(options.limits, options.corner)
    folder = os.path.abspath(options.work)
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    options.netlist = os.path.abspath(options.netlist)
    if options.deck:
        options.deck = os.path.abspath(options.deck)

    print(f"cell: {options.cell} at {options.corner}, {corner['temp']:g} C, "
          f"IOVDD {corner['iovdd']:g} V, {LOAD_OHMS:g} ohm across the pads")
    high, low = hand_swing(options, corner, folder)
    print_level(high)
    print_level(low)

    # The smaller level, as the bench reads swing_v
    hand = min(high["swing"], low["swing"])

    if options.swing is not None:
        simulated, source = options.swing, "given"
    else:
        simulated, source = bench_swing(options, corner, folder), "bench"
    if not math.isfinite(simulated):
        raise CheckError(f"the {source} swing {simulated} is no number")
    difference = (simulated - hand) / hand
    print(f"swing: hand {hand:.4f} V, {source} {simulated:.4f} V, "
          f"difference {difference * 100:+.2f} % (limit {TOLERANCE * 100:g} %)")

    if simulated <= 0:
        print(f"swing: FAIL ({source} swing {simulated:.4f} V is not positive, so PADP "
              f"does not follow D)")
        return 1
    if abs(difference) > TOLERANCE:
        print(f"swing: FAIL ({source} swing {simulated:.4f} V is {difference * 100:+.2f} % "
              f"from the hand figure {hand:.4f} V)")
        return 1
    print("swing: PASS")
    return 0


# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------

def arguments():
    parser = Parser(check_name="swing",
                    description="Compare the bench swing of a slice with the divider "
                                "of its on-resistances and the standard load.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True, help="extracted netlist of the cell")
    parser.add_argument("--work", required=True, help="run folder")
    parser.add_argument("--limits", default="signoff/bdrv.limits.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ngspice", default="ngspice")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--deck", help="transient bench that prints swing_v")
    parser.add_argument("--include", action="append", default=[],
                        help="netlist of another cell of the bench deck")
    source.add_argument("--swing", type=float, help="swing to compare instead of a bench run (V)")
    return parser.parse_args()


def main():
    return guarded("swing", "check", check, arguments())


if __name__ == "__main__":
    sys.exit(main())
