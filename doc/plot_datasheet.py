"""Made doc/datasheet_search.png, doc/datasheet_threshold.png and doc/datasheet_drift.png from simulation runs.

The committed pictures come from runs of the design at the commit that added
them, each named in its PNG's Comment chunk:

- datasheet_search.png: `signoff sim datasheet/datasheet.toml search_waves --corner tt`
  (extracted core), from `make datasheet-runs`.
- datasheet_threshold.png: the 30 threshold samples at tt and at ss_cold (extracted core)
  of a `signoff run signoff/orcham.toml`, as in `.ci/run`, or of `make datasheet-threshold`,
  given as THRESHOLD_RUN.
- datasheet_drift.png: `signoff sim datasheet/datasheet.toml drift --corner ff_hot`
  (extracted core), from `make datasheet-runs`.

matplotlib is not installed on the development machines, so the charts are
drawn with KLayout's Python module, which the layout picture already needs.
"""

import argparse
import math
import struct
import sys
import zlib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from orcham_meas import MeasureError  # noqa: E402
from orcham_meas.samples import error_statistics, idle_drift, threshold_errors  # noqa: E402
from orcham_meas.waves import read_table, signal  # noqa: E402

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402

BLACK = 0x000000
GREY = 0xb0b0b0
BLUE = 0x1f5fa8
ORANGE = 0xd9730d
GREEN = 0x2a8a3a
RED = 0xc0302a

WIDTH = 640
LEFT = 64
RIGHT = 16
TITLE = 20
ROW = 14
CHARACTER = 7           # width of the view's text font in pixels
BOTTOM = 30


# CHART

class Panel:
    def __init__(self, title, xlim, ylim, height=140):
        self.title = title
        self.xlim = xlim
        self.ylim = ylim
        self.height = height
        self.lines = []         # (x, y, colour, width)
        self.marks = []         # (x, y, colour)
        self.notes = []         # (x, y, text) in data units, text above and right of the point
        self.legend = []        # (text, colour), one a row above the frame, right-aligned
        self.xlabel = ""
        self.yticks = True

    def legend_below_title(self):
        widest = max((len(words) for words, _ in self.legend), default=0)
        return CHARACTER * (len(self.title) + widest) + 60 > WIDTH - LEFT - RIGHT

    def header(self):
        rows = len(self.legend) if self.legend_below_title() else max(0, len(self.legend) - 1)
        return TITLE + ROW * rows


def nice_ticks(low, high, count=5):
    span = high - low
    if span <= 0:
        raise ValueError("empty axis range")
    raw = span / count
    power = 10 ** math.floor(math.log10(raw))
    step = min((factor * power for factor in (1, 2, 2.5, 5, 10) if factor * power >= raw), default=10 * power)
    first = math.ceil(low / step - 1e-9) * step
    ticks = []
    value = first
    while value <= high + 1e-9 * span:
        ticks.append(0.0 if abs(value) < 1e-12 * span else value)
        value += step
    return ticks


def tick_label(value, ticks):
    step = ticks[1] - ticks[0] if len(ticks) > 1 else 1.0
    decimals = max(0, -math.floor(math.log10(step) + 1e-9))
    if step * 10 ** decimals % 1 > 1e-6:
        decimals += 1
    return f"{value:.{decimals}f}"


class Canvas:
    def __init__(self, height):
        self.layout = db.Layout()
        self.layout.dbu = 0.01
        self.top = self.layout.create_cell("CHART")
        self.height = height
        self.layers = {}

    def layer(self, colour):
        if colour not in self.layers:
            self.layers[colour] = self.layout.layer(len(self.layers) + 1, 0)
        return self.layers[colour]

    def polyline(self, points, colour, width, clip=None):
        if len(points) < 2:
            return
        path = db.DPath([db.DPoint(x, y) for x, y in points], width).to_itype(self.layout.dbu)
        region = db.Region(path)
        if clip is not None:
            region &= db.Region(clip.to_itype(self.layout.dbu))
        self.top.shapes(self.layer(colour)).insert(region)

    def box(self, box, colour):
        self.top.shapes(self.layer(colour)).insert(box)

    def text(self, x, y, words, align=0):
        text = db.DText(words, db.DTrans(db.DVector(x, y)))
        text.halign = align
        self.top.shapes(self.layer(BLACK)).insert(text)

    def save(self, path, comment):
        view = lay.LayoutView()
        view.show_layout(self.layout, False)
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.set_config("text-lazy-rendering", "false")
        view.set_config("apply-text-trans", "true")
        view.clear_layers()
        for colour, index in self.layers.items():
            info = self.layout.get_info(index)
            properties = lay.LayerPropertiesNode()
            properties.source = f"{info.layer}/{info.datatype}@1"
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 0
            properties.width = 0
            view.insert_layer(view.end_layers(), properties)
        view.max_hier()
        view.zoom_box(db.DBox(0, 0, WIDTH, self.height))
        view.save_image(str(path), WIDTH, int(self.height))
        add_text_chunk(path, "Comment", comment)


def add_text_chunk(path, keyword, text):
    """Insert a PNG tEXt chunk after the header chunk."""
    data = Path(path).read_bytes()
    signature, rest = data[:8], data[8:]
    header_length = struct.unpack(">I", rest[:4])[0]
    header = rest[:12 + header_length]
    body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    Path(path).write_bytes(signature + header + chunk + rest[len(header):])


def draw(panels, path, comment):
    height = sum(panel.header() + panel.height + BOTTOM for panel in panels) + 8
    canvas = Canvas(height)
    top = height - 4
    for panel in panels:
        frame_top = top - panel.header()
        frame_bottom = frame_top - panel.height
        frame = db.DBox(LEFT, frame_bottom, WIDTH - RIGHT, frame_top)
        (x0, x1), (y0, y1) = panel.xlim, panel.ylim

        def place(x, y):
            return (LEFT + (x - x0) / (x1 - x0) * frame.width(),
                    frame_bottom + (y - y0) / (y1 - y0) * frame.height())

        # GRID AND AXES
        xticks, yticks = nice_ticks(x0, x1, 6), nice_ticks(y0, y1, 4)
        for value in xticks:
            x, _ = place(value, y0)
            canvas.polyline([(x, frame_bottom), (x, frame_top)], GREY, 0.6)
            canvas.text(x, frame_bottom - 14, tick_label(value, xticks), align=1)
        for value in yticks if panel.yticks else []:
            _, y = place(x0, value)
            canvas.polyline([(LEFT, y), (WIDTH - RIGHT, y)], GREY, 0.6)
            canvas.text(LEFT - 6, y - 5, tick_label(value, yticks), align=2)
        corners = [(LEFT, frame_bottom), (WIDTH - RIGHT, frame_bottom), (WIDTH - RIGHT, frame_top),
                   (LEFT, frame_top), (LEFT, frame_bottom)]
        canvas.polyline(corners, BLACK, 1.0)
        canvas.text(LEFT, top - 14, panel.title)
        if panel.xlabel:
            canvas.text(WIDTH - RIGHT, frame_bottom - 27, panel.xlabel, align=2)

        # DATA
        for x, y, colour, width in panel.lines:
            x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
            breaks = np.nonzero(~np.isfinite(y))[0]
            for piece_x, piece_y in zip(np.split(x, breaks), np.split(y, breaks)):
                keep = np.isfinite(piece_y)
                points = [place(a, b) for a, b in zip(piece_x[keep], piece_y[keep])]
                canvas.polyline(points, colour, width, clip=frame)
        for x, y, colour in panel.marks:
            px, py = place(x, y)
            if frame.contains(db.DPoint(px, py)):
                canvas.box(db.DBox(px - 2.5, py - 2.5, px + 2.5, py + 2.5), colour)
        for x, y, words in panel.notes:
            px, py = place(x, y)
            canvas.text(px, py, words)

        # LEGEND
        right = WIDTH - RIGHT
        first = 1 if panel.legend_below_title() else 0
        for row, (words, colour) in enumerate(panel.legend, start=first):
            y = top - 14 - ROW * row
            canvas.polyline([(right - 16, y + 5), (right, y + 5)], colour, 3.0)
            canvas.text(right - 22, y, words, align=2)

        top = frame_bottom - BOTTOM
    canvas.save(path, comment)
    size = Path(path).stat().st_size
    print(f"wrote {path} ({size} bytes)")
    return size


# SEARCH WAVES

def core_words(folders):
    """How the runs in these folders simulated the row, from the cell netlists that signoff wrote."""
    kinds = set()
    for folder in folders:
        cells = Path(folder) / "cells.spice"
        if not cells.is_file():
            raise MeasureError(f"no cell netlist {cells}")
        text = cells.read_text(errors="replace")
        if "orcham_row, extracted by the project" in text:
            kinds.add("extracted row")
        elif "orcham_core, extracted by Magic" in text:
            kinds.add("extracted core")
        else:
            kinds.add("row not extracted")
    return " and ".join(sorted(kinds))


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"no {bench} run at {corner} in {run}")
    return folder


def search_chart(run, corner):
    folder = bench_folder(run, "search_waves", corner)
    table = read_table(folder / "search_waves.txt")
    time = signal(table, "time") * 1e6
    vdd = float(np.max(signal(table, "sw1")))
    window = (1.7, 3.6)
    keep = (time >= window[0] - 0.05) & (time <= window[1] + 0.05)
    time = time[keep]

    def trace(name):
        return signal(table, name)[keep]

    fg = trace("fg")
    level = float(np.interp(1.79, signal(table, "time") * 1e6, signal(table, "fg")))
    fg_panel = Panel(f"fg (V), {corner}, R = 7", window, padded(fg, 0.1))
    fg_panel.lines.append((window, [level, level], GREEN, 1.0))
    fg_panel.lines.append((time, fg, BLUE, 1.4))
    low, high = fg_panel.ylim
    fg_panel.notes.append((2.12, low + 0.08 * (high - low), "D = R"))
    fg_panel.notes.append((3.12, high - 0.2 * (high - low), "D = R + 1"))
    fg_panel.legend = [("fg", BLUE), ("auto-zero level", GREEN)]

    inverter = Panel("inverter output and replica (V)", window, (0.0, vdd * 1.05))
    inverter.lines += [(time, trace("inv_out"), ORANGE, 1.4), (time, trace("inv_ref"), GREEN, 1.4)]
    inverter.legend = [("inv_out", ORANGE), ("inv_ref", GREEN)]

    latch = Panel("latch outputs (V)", window, (-0.1, vdd * 1.1))
    latch.lines += [(time, trace("match_b"), RED, 1.4), (time, trace("match"), BLUE, 1.4)]
    latch.legend = [("match", BLUE), ("match_b", RED)]

    phases = Panel("phases, each 0 to VDD", window, (-0.2, 4.0), height=110)
    phases.yticks = False
    for row, name in enumerate(("sw4", "sw3", "sw2", "sw1")):
        phases.lines.append((time, row + 0.7 * trace(name) / vdd, BLACK, 1.2))
        phases.notes.append((window[0] - 0.11, row + 0.1, name))
    phases.xlabel = "time (us)"

    comment = (f"Made by doc/plot_datasheet.py from {folder}, bench search_waves of datasheet/datasheet.toml "
               f"at {corner} ({core_words([folder])})")
    return [fg_panel, inverter, latch, phases], comment


def padded(values, fraction):
    values = np.asarray(values, dtype=float)
    values = values[np.isfinite(values)]
    if not len(values):
        raise MeasureError("nothing to plot")
    low, high = float(np.min(values)), float(np.max(values))
    margin = max((high - low) * fraction, 1e-3)
    return low - margin, high + margin


# THRESHOLD ERROR

def threshold_chart(run, corners, samples):
    errors = threshold_errors(run)
    colours = {corners[0]: BLUE, corners[1]: ORANGE} if len(corners) == 2 else {}
    panel = Panel("threshold error on fg (mV)", (0, samples + 1), (-12, 12), height=200)
    panel.xlabel = "mismatch sample"
    panel.lines.append(((0, samples + 1), (6, 6), RED, 1.0))
    panel.lines.append(((0, samples + 1), (-6, -6), RED, 1.0))
    for corner in corners:
        if corner not in errors:
            raise MeasureError(f"no threshold samples at {corner} in {run}")
        values = errors[corner]
        if len(values) != samples:
            raise MeasureError(f"{len(values)} threshold samples at {corner} in {run}, expected {samples}")
        colour = colours.get(corner, BLACK)
        mean, sigma, spread = error_statistics(values)
        shift = 0.15 * (2 * corners.index(corner) - 1) if len(corners) == 2 else 0.0
        for number, value in enumerate(values, start=1):
            panel.marks.append((number + shift, value, colour))
        panel.lines.append(((0, samples + 1), (mean, mean), colour, 1.0))
        panel.legend.append((f"{corner}: mean {mean:+.2f}, sigma {sigma:.2f}, |mean| + 3 sigma {spread:.2f} mV", colour))
        print(f"{corner}: {len(values)} samples, mean {mean:+.3f} mV, sigma {sigma:.3f} mV, |mean| + 3 sigma {spread:.3f} mV")
    panel.notes.append((0.4, 6.6, "stretch limit 6 mV (red), limit 12 mV at the frame"))
    folders = [folder for folder in (Path(run) / "spec" / "threshold").iterdir() if folder.is_dir()]
    comment = (f"Made by doc/plot_datasheet.py from {Path(run) / 'spec' / 'threshold'}, bench threshold of "
               f"signoff/orcham.toml, {samples} mismatch samples at {', '.join(corners)} ({core_words(folders)})")
    return [panel], comment


# DRIFT

def drift_chart(run, corner, interval=160e-6):
    folder = bench_folder(run, "drift", corner)
    panel = Panel(f"fg drift at idle (mV), {corner}", (0, interval * 1e6), (0, 1), height=180)
    panel.xlabel = "time after release (us)"
    values = []
    for name, words, colour in (("drift_far.txt", "D = 16, R = 0", BLUE), ("drift_near.txt", "D = 0, R = 0", ORANGE)):
        table = read_table(folder / name)
        vdd = float(np.max(signal(table, "sw2")))
        since, relative, end = idle_drift(signal(table, "time"), signal(table, "fg"), signal(table, "sw2"),
                                          signal(table, "sw3"), vdd, interval)
        panel.lines.append((since * 1e6, relative, colour, 1.4))
        panel.legend.append((f"{words}: {end:+.2f} mV", colour))
        values.append(relative)
    low, high = padded(np.concatenate(values), 0.15)
    panel.ylim = (min(low, -0.1), max(high, 0.1))
    comment = (f"Made by doc/plot_datasheet.py from {folder}, bench drift of signoff/orcham.toml at {corner} "
               f"({core_words([folder])}), searches blanked")
    return [panel], comment


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet pictures from simulation runs")
    parser.add_argument("--waves", required=True, help="signoff run folder of the search_waves bench")
    parser.add_argument("--threshold", required=True, help="signoff run folder holding spec/threshold/*/")
    parser.add_argument("--drift", required=True, help="signoff run folder of the drift bench")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    # every input is read before the first picture is drawn, so a missing run leaves doc/ as it was
    try:
        charts = [
            (search_chart(args.waves, "tt"), out / "datasheet_search.png"),
            (threshold_chart(args.threshold, ["tt", "ss_cold"], args.samples), out / "datasheet_threshold.png"),
            (drift_chart(args.drift, "ff_hot"), out / "datasheet_drift.png"),
        ]
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    sizes = [draw(panels, path, comment) for (panels, comment), path in charts]
    if max(sizes) > 60000:
        print("error: a picture is larger than 60 kB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
