# ======================================================================
# pictures.py            Writes the datasheet pictures into doc/img
# ======================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

CELLS = ("bdrv_slice_plain", "bdrv_slice_island", "bdrv_slice_typea", "bdrv_slice_typeb",
         "bdrv_bias", "bdrv_term")
LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
MAX_BYTES = 150 * 1024
CELL_HEIGHT_PIXELS = 720

WAVE_RUN = os.path.join("spec", "tx_typeb", "tt")
WAVE_FILE = "tx_typeb_tt.png"
WAVE_SIGNALS = (("D", "#1f5fbf"), ("PADP", "#c62828"), ("PADN", "#2e7d32"))
WAVE_SECONDS = 600
WAVE_END_NS = 122

# Plot frame in layout units (um) and its pixel size
PLOT_WIDTH = 1000.0
PLOT_HEIGHT = 400.0
PLOT_PIXELS = (1000, 500)


class PictureError(Exception):
    pass


# ----------------------------------------------------------------------
# Layout pictures
# ----------------------------------------------------------------------

def layout_picture(gds, layer_table, out, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_table)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    width = max(1, round(height * box.width() / box.height()))

    # Wide cells are drawn smaller, so every file stays under the size bound
    while True:
        view.save_image_with_options(out, width, height, 0, 0, 0, db.DBox(), False)
        if os.path.getsize(out) <= MAX_BYTES or height < 200:
            break
        width, height = round(width * 0.8), round(height * 0.8)
    if os.path.getsize(out) > MAX_BYTES:
        raise PictureError(f"{out} is {os.path.getsize(out)} bytes, over {MAX_BYTES}")
    return width, height


# ----------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------

def rerun_deck(run, ngspice, work):
    run_dir = os.path.join(run, WAVE_RUN)
    init_dir = os.path.abspath(os.path.join(run, "spice"))
    if not os.path.isfile(os.path.join(init_dir, ".spiceinit")):
        raise PictureError(f"no .spiceinit in {init_dir}, which loads the kit's OSDI models")
    for name in ("run.sp", "cells.spice"):
        source = os.path.join(run_dir, name)
        if not os.path.isfile(source):
            raise PictureError(f"no {name} in {run_dir}; run signoff with the spec check first")
        shutil.copy(source, work)

    deck_path = os.path.join(work, "run.sp")
    with open(deck_path, encoding="utf-8") as handle:
        lines = handle.read().split("\n")
    names = " ".join(f"v({name})" for name, _ in WAVE_SIGNALS)
    write = ["set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt {names}"]

    # A deck with its own control block is written out right after its
    # transient, because the block may alter the circuit and quit later
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if starts:
        transient = next((k for k in range(starts[0], len(lines))
                          if re.match(r"\s*tran\s", lines[k], re.IGNORECASE)), None)
        if transient is None:
            raise PictureError(f"the control block of {run_dir}/run.sp runs no transient")
        lines[transient + 1:transient + 1] = write
    else:
        ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".end"]
        if not ends:
            raise PictureError(f"{run_dir}/run.sp has no .end line")
        lines[ends[-1]:ends[-1]] = [".control", "run"] + write + [".endc"]
    with open(deck_path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines))

    try:
        # The run's own start-up file loads the models, and HOME points at
        # the work folder so that no other .spiceinit is read
        environment = dict(os.environ, SPICE_USERINIT_DIR=init_dir, HOME=work,
                           OMP_NUM_THREADS="1")
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=work, capture_output=True,
                                text=True, timeout=WAVE_SECONDS, env=environment,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise PictureError(f"no ngspice at {ngspice}")
    except subprocess.TimeoutExpired:
        raise PictureError(f"ngspice took more than {WAVE_SECONDS} s on {deck_path}")
    wave = os.path.join(work, "wave.txt")
    if result.returncode != 0 or not os.path.isfile(wave):
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise PictureError(f"ngspice failed on {deck_path}: {' / '.join(tail)}")
    return read_wave(wave)


def read_wave(path):
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().split("\n")
    header = lines[0].split() if lines else []
    wanted = [f"v({name.lower()})" for name, _ in WAVE_SIGNALS]
    columns = [name.lower() for name in header]
    if not columns or columns[0] != "time" or any(name not in columns for name in wanted):
        raise PictureError(f"{path} has columns {' '.join(header)}")
    indices = [columns.index(name) for name in wanted]
    time, traces = [], [[] for _ in wanted]
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        time.append(float(fields[0]) * 1e9)
        for trace, index in zip(traces, indices):
            trace.append(float(fields[index]))
        if time[-1] >= WAVE_END_NS:
            break
    if len(time) < 2:
        raise PictureError(f"{path} holds no waveform")
    return time, traces


def text_region(generator, text, height, x, y, anchor="left"):
    region = generator.text(text, 0.001, height / generator.dheight())
    box = region.bbox()
    dx = {"left": 0, "centre": -box.width() // 2, "right": -box.width()}[anchor]
    return region.moved(int(x * 1000) + dx - box.left, int(y * 1000) - box.bottom)


def plot_waveform(time, traces, out, title):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("plot")
    generator = db.TextGenerator.default_generator()
    names = ("frame", "grid", "text") + tuple(signal for signal, _ in WAVE_SIGNALS)
    layers = {name: layout.layer(number + 1, 0) for number, name in enumerate(names)}

    def line(layer, points, width=1.0):
        top.shapes(layers[layer]).insert(db.DPath([db.DPoint(*item) for item in points], width))

    def label(text, height, x, y, anchor="left"):
        top.shapes(layers["text"]).insert(text_region(generator, text, height, x, y, anchor))

    t_end = min(time[-1], WAVE_END_NS)
    v_top = 2.5 if max(max(trace) for trace in traces) <= 2.5 else 4.0

    def point(t, v):
        return (t / t_end * PLOT_WIDTH, v / v_top * PLOT_HEIGHT)

    # Axes and grid
    line("frame", [(0, 0), (PLOT_WIDTH, 0), (PLOT_WIDTH, PLOT_HEIGHT), (0, PLOT_HEIGHT), (0, 0)], 2)
    step_ns = 20 if t_end > 60 else 10
    for k in range(0, int(t_end // step_ns) + 1):
        x = point(k * step_ns, 0)[0]
        if 0 < x < PLOT_WIDTH:
            line("grid", [(x, 0), (x, PLOT_HEIGHT)])
        label(str(k * step_ns), 14, x, -26, "centre")
    volts = 0.0
    while volts <= v_top + 1e-9:
        y = point(0, volts)[1]
        if 0 < y < PLOT_HEIGHT:
            line("grid", [(0, y), (PLOT_WIDTH, y)])
        label(f"{volts:.1f}", 14, -10, y - 7, "right")
        volts += 0.5
    label("time (ns)", 16, PLOT_WIDTH / 2, -56, "centre")
    label("V", 16, -50, PLOT_HEIGHT / 2, "right")
    label(title, 16, 0, PLOT_HEIGHT + 16)

    # Traces, thinned to one point per half pixel
    stride = max(1, len(time) // (2 * PLOT_PIXELS[0]))
    for (signal, _), trace in zip(WAVE_SIGNALS, traces):
        line(signal, [point(t, v) for t, v in zip(time[::stride], trace[::stride])], 2.5)

    # Legend
    for number, (signal, _) in enumerate(WAVE_SIGNALS):
        x = PLOT_WIDTH - 260 + number * 90
        top.shapes(layers[signal]).insert(db.DBox(x, PLOT_HEIGHT + 20, x + 24, PLOT_HEIGHT + 26))
        label(signal, 16, x + 30, PLOT_HEIGHT + 16)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    colours = {"frame": "#000000", "grid": "#c8c8c8", "text": "#000000"}
    colours.update(dict(WAVE_SIGNALS))
    for number, name in enumerate(names):
        node = lay.LayerPropertiesNode()
        node.source = f"{number + 1}/0@{index + 1}"
        node.fill_color = node.frame_color = int(colours[name][1:], 16)
        node.dither_pattern = 0
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = db.DBox(-90, -75, PLOT_WIDTH + 20, PLOT_HEIGHT + 50)
    view.save_image_with_options(out, PLOT_PIXELS[0], PLOT_PIXELS[1], 0, 0, 0, box, False)
    if os.path.getsize(out) > MAX_BYTES:
        raise PictureError(f"{out} is {os.path.getsize(out)} bytes, over {MAX_BYTES}")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def arguments():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = argparse.ArgumentParser(prog="gen/pictures.py",
                                     description="Writes the datasheet pictures")
    parser.add_argument("run", help="sign-off run folder whose tx_typeb run at tt is replotted")
    parser.add_argument("--gds", default="build/gds", help="folder of the built GDS")
    parser.add_argument("--layers", default=os.path.join(pdk_root, LAYER_TABLE))
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--out", default="doc/img")
    return parser.parse_args()


def build(options):
    if not os.path.isfile(options.layers):
        raise PictureError(f"no layer table at {options.layers}")
    os.makedirs(options.out, exist_ok=True)
    for cell in CELLS:
        gds = os.path.join(options.gds, cell + ".gds")
        if not os.path.isfile(gds):
            raise PictureError(f"no GDS of {cell} at {gds}")
        out = os.path.join(options.out, cell + ".png")
        width, height = layout_picture(gds, options.layers, out, CELL_HEIGHT_PIXELS)
        print(f"pictures: wrote {out}, {width} by {height} pixels")

    with tempfile.TemporaryDirectory(prefix="bdrv-wave.") as work:
        time, traces = rerun_deck(options.run, options.ngspice, work)
    out = os.path.join(options.out, WAVE_FILE)
    plot_waveform(time, traces, out, "bdrv_slice_typeb, tx_typeb bench at tt, 27 C")
    print(f"pictures: wrote {out}")


def main():
    options = arguments()
    try:
        build(options)
    except PictureError as error:
        print(f"pictures: ERROR {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
