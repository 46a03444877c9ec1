# datasheet plots

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
PHASES = [35, 60]
PLOTS = ["phase", "noise", "trim", "headroom", "histogram"]

PHASE_DELAY_LIMIT = 4.0
RESIDUAL_LIMIT = 0.3
NOISE_LIMIT = 15.0
RESOLUTION_LIMIT = 0.6
HEADROOM_LIMIT = 0.1
TRIM_WINDOW = (220.0, 280.0)
TRIM_TARGET = 250.0
HEADROOM_ROWS = [("headroom_pair", "input pair"), ("headroom_tail", "tail"),
                 ("headroom_stage2", "second stage"), ("headroom_cascode", "cascode")]

NOISE_HEADER = re.compile(r"^largest contributions at the input, of ([0-9.]+) nV/rtHz in all:$")
NOISE_LINE = re.compile(r"^  (\S+): ([0-9.]+) nV/rtHz, flicker ([0-9.]+)$")
TRIM_STEP = re.compile(r"^trim step: code (\d+) from ([0-9.]+) us reads ([0-9.]+) MHz$")
TRIM_RESULT = re.compile(r"^trim result: code (\d+) at ([0-9.]+) MHz")
RESOLUTION = re.compile(r"^resolution_c\s*=\s*([-+0-9.eE]+)\s*$", re.M)

READOUT = "extracted core, schematic trim DAC and calibration source"

SIZE = (6.0, 4.0)
DPI = 100


class PlotError(RuntimeError):
    pass


# readers

def read_values(run):
    """{(row, where): (value, unit)} from a run's spec/values.csv; any unread line fails."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PlotError(f"{path}: the first line is not the header row,where,value,unit,netlist")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise PlotError(f"{path}:{number}: {len(fields)} fields, not 5")
        row, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise PlotError(f"{path}:{number}: value '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise PlotError(f"{path}:{number}: value '{value}' is not finite")
        values[(row, where)] = (number_value, unit)
    if not values:
        raise PlotError(f"{path} holds no values")
    return values


def value(values, row, where):
    if (row, where) not in values:
        raise PlotError(f"values.csv has no row {row} at '{where}'")
    return values[(row, where)][0]


def corner_table(values, row, suffix=""):
    """{corner: value} of one row at every corner; a missing corner fails."""
    return {corner: value(values, row, f"{corner}{suffix}") for corner in CORNERS}


def worst_corner(table, greatest=True):
    """The corner of the greatest (or least) value; the first in CORNERS order on a tie."""
    pick = max if greatest else min
    target = pick(table.values())
    return next(corner for corner in CORNERS if corner in table and table[corner] == target)


def read_noise(run, corner):
    """(total, [(device, nV/rtHz, flicker nV/rtHz)]) that the noise bench printed at 125 C."""
    path = Path(run) / "spec" / "noise" / f"{corner}_temp_125" / "command.log"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if NOISE_HEADER.match(line)]
    if len(starts) != 1:
        raise PlotError(f"{path}: {len(starts)} lists of largest contributions, not 1")
    total = float(NOISE_HEADER.match(lines[starts[0]]).group(1))
    devices = []
    for line in lines[starts[0] + 1:]:
        if not line.startswith(" "):
            break
        found = NOISE_LINE.match(line)
        if not found:
            raise PlotError(f"{path}: unread contribution line '{line}'")
        devices.append((found.group(1), float(found.group(2)), float(found.group(3))))
    if not devices:
        raise PlotError(f"{path}: the list of contributions is empty")
    return total, devices


def read_trim(path):
    """([(code, start us, MHz)], (code, MHz)) of one trim search's log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    steps, result = [], None
    for line in path.read_text().splitlines():
        if line.startswith("trim step"):
            found = TRIM_STEP.match(line)
            if not found:
                raise PlotError(f"{path}: unread trim step '{line}'")
            steps.append((int(found.group(1)), float(found.group(2)), float(found.group(3))))
        elif line.startswith("trim result"):
            found = TRIM_RESULT.match(line)
            if not found or result is not None:
                raise PlotError(f"{path}: unread or second trim result '{line}'")
            result = (int(found.group(1)), float(found.group(2)))
    if not steps or result is None:
        raise PlotError(f"{path}: no trim steps or no trim result")
    return steps, result


def read_conversions(run):
    """(folder, resolution_c, [degrees]) of the model bench's worst corner."""
    model = Path(run) / "spec" / "model"
    if not model.is_dir():
        raise PlotError(f"{model} is missing: the run holds no model bench, so no conversion histogram")
    resolutions = {}
    for log in sorted(model.glob("*/command.log")):
        found = RESOLUTION.findall(log.read_text())
        if len(found) != 1:
            raise PlotError(f"{log}: {len(found)} resolution_c lines, not 1")
        resolutions[log.parent.name] = float(found[0])
    if not resolutions:
        raise PlotError(f"{model} holds no model bench logs")
    worst = max(sorted(resolutions), key=resolutions.get)
    path = model / worst / "conversions.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing: the model bench left no conversions at its worst corner")
    degrees = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            degrees.append(float(line))
        except ValueError:
            raise PlotError(f"{path}:{number}: '{line}' is not a conversion in degrees") from None
        if not math.isfinite(degrees[-1]):
            raise PlotError(f"{path}:{number}: '{line}' is not finite")
    if len(degrees) < 2:
        raise PlotError(f"{path}: {len(degrees)} conversions, too few for a histogram")
    return worst, resolutions[worst], degrees


# device names

def subcircuits(text):
    """{name: (ports, [(line, label)])}, each device line with the first line of the comment group above it."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    cells, current, label, in_comment = {}, None, "", False
    for line in joined:
        if line.startswith("*"):
            if not in_comment:
                label = line.lstrip("* ").split(",")[0].strip()
            in_comment = True
            continue
        in_comment = False
        words = line.split()
        if not words:
            label = ""
        elif words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0].lower() == "x":
            cells[current][1].append((line, label))
    return cells


def parameters(words):
    return {key.lower(): text for key, _, text in (word.partition("=") for word in words if "=" in word)}


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    text = text.lower()
    if text[-1:] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def device_key(model, drain, gate, source, width, length):
    return model, gate, frozenset((drain, source)), round(width, 2), round(length, 3)


def schematic_devices(cells, cell, prefix="", nets=None):
    """{key: label} of every MOS device under cell, nets named as the extraction names them."""
    ports, lines = cells[cell]
    nets = nets or {port: port for port in ports}
    found = {}
    for line, label in lines:
        words = [word for word in line.split() if "=" not in word]
        name, terminals, model = words[0], words[1:-1], words[-1]
        local = [nets.get(net, f"{prefix}_{net}" if prefix else net) for net in terminals]
        if model in cells:
            inner = dict(zip(cells[model][0], local))
            found.update(schematic_devices(cells, model, name, inner))
        elif model.startswith("sg13_lv_") and len(local) == 4:
            size = parameters(line.split())
            key = device_key(model, local[0], local[1], local[2], microns(size["w"]), microns(size["l"]))
            where = f"{cell} {name}"
            found[key] = f"{where}, {label}" if label else where
    return found


def device_labels(run, corner):
    """{extracted core instance: schematic device and its group}, from the noise run's cells."""
    path = Path(run) / "spec" / "noise" / f"{corner}_temp_125" / "cells.spice"
    try:
        schematic = {}
        for source in sorted((ROOT / "analog").glob("*.spice")):
            schematic.update(subcircuits(source.read_text()))
        known = schematic_devices(schematic, "core")
        labels = {f"{cell} {line.split()[0]}": f"{cell} {line.split()[0]}, {label}"
                  for cell in ("trim_dac", "cal_source") for line, label in schematic[cell][1] if label}
        extracted = subcircuits(path.read_text())["core"][1]
    except (OSError, KeyError, ValueError, IndexError):
        return {}
    for line, _ in extracted:
        words = line.split()
        size = parameters(words)
        if len(words) < 6 or "w" not in size or "l" not in size:
            continue
        width = microns(size["w"]) * float(size.get("m", "1"))
        key = device_key(words[5], words[1], words[2], words[3], width, microns(size["l"]))
        if key in known:
            labels[words[0].lower()] = known[key]
    return labels


def noise_label(device, labels):
    """A readable name for a noise source such as n.xcore.x4.nsg13_lv_pmos."""
    parts = device.split(".")
    if len(parts) < 4:
        return device
    block, instance = parts[1], parts[2]
    if block == "xcore" and instance in labels:
        return labels[instance]
    names = {"xdac": "trim_dac", "xcal": "cal_source", "xcore": "core"}
    where = f"{names.get(block, block)} {instance}"
    return labels.get(where, where)


# drawing

class Figures:
    """Writes each plot with its footer and PNG text chunks."""

    def __init__(self, run, commit, out):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
        self.pyplot = pyplot
        self.run, self.commit, self.out = str(run), commit, Path(out)
        self.out.mkdir(parents=True, exist_ok=True)

    def footer(self):
        text = f"made by doc/plots.py from {self.run}"
        return text + (f", commit {self.commit}" if self.commit else "")

    def new(self):
        figure = self.pyplot.figure(figsize=SIZE, dpi=DPI)
        return figure

    def save(self, figure, name, title, source):
        figure.text(0.01, 0.01, f"{self.footer()}\n{source}", fontsize=6.5, color="0.35")
        figure.tight_layout(rect=(0, 0.06, 1, 1))
        path = self.out / f"{name}.png"
        figure.savefig(path, dpi=DPI, metadata={"Title": title, "Software": "doc/plots.py",
                                                 "Source": self.run, "Comment": f"{self.footer()}; {source}"})
        self.pyplot.close(figure)
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)
        return path


def plot_phase(figures, values):
    delay = {phase: corner_table(values, "phase_delay", f" phase={phase}") for phase in PHASES}
    residual = {phase: corner_table(values, "residual_phase", f" phase={phase}") for phase in PHASES}
    figure = figures.new()
    axes = figure.subplots(1, 2)
    positions = range(len(CORNERS))
    for panel, table, limit, label in ((axes[0], delay, PHASE_DELAY_LIMIT, "phase delay before calibration"),
                                       (axes[1], residual, RESIDUAL_LIMIT, "residual after calibration")):
        for offset, phase in zip((-0.18, 0.18), PHASES):
            panel.bar([x + offset for x in positions], [table[phase][c] for c in CORNERS], 0.36,
                      label=f"filter at {phase} deg")
        panel.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
        panel.text(len(CORNERS) - 0.5, limit, f"limit {limit:g}", color="tab:red", ha="right", va="bottom",
                   fontsize=8)
        panel.set_ylim(0, limit * 1.15)
        panel.set_xticks(list(positions), [c.replace("_", "\n") for c in CORNERS], fontsize=8)
        panel.set_ylabel("deg")
        panel.set_title(label, fontsize=9)
    axes[1].legend(fontsize=7, loc="upper left")
    figure.suptitle("Readout phase at 1.17 MHz over the corners", fontsize=10)
    return figures.save(figure, "phase", "Readout phase delay and residual over the corners",
                        READOUT)


def plot_noise(figures, values, run):
    table = corner_table(values, "input_noise", " temp=125")
    corner = worst_corner(table)
    total, devices = read_noise(run, corner)
    labels = device_labels(run, corner)
    names = [noise_label(device, labels) for device, _, _ in devices][::-1]
    figure = figures.new()
    axes = figure.subplots()
    rows = range(len(devices))
    axes.barh([y + 0.2 for y in rows], [level for _, level, _ in devices][::-1], 0.4, label="device, all sources")
    axes.barh([y - 0.2 for y in rows], [flicker for _, _, flicker in devices][::-1], 0.4, label="its flicker part")
    axes.set_yticks(list(rows), names, fontsize=7)
    axes.set_xlabel("nV/rtHz at the input, 1.17 MHz")
    axes.legend(fontsize=7, loc="lower right")
    others = ", ".join(f"{c} {table[c]:.2f}" for c in CORNERS if c != corner)
    figure.suptitle(f"Largest input noise sources at {corner}, 125 C: {table[corner]:.2f} nV/rtHz, "
                    f"limit {NOISE_LIMIT:g}\nother corners: {others}", fontsize=8)
    return figures.save(figure, "noise", "Input noise contributions at 125 C",
                        f"{READOUT}, a .noise estimate")


def plot_trim(figures, run):
    searches = {corner: read_trim(Path(run) / "spec" / "trim" / corner / "command.log") for corner in CORNERS}
    figure = figures.new()
    axes = figure.subplots()
    axes.axhspan(*TRIM_WINDOW, color="tab:green", alpha=0.12, label=f"{TRIM_WINDOW[0]:g} to {TRIM_WINDOW[1]:g} MHz")
    axes.axhline(TRIM_TARGET, color="tab:green", linestyle="--", linewidth=0.8)
    for corner, (steps, (code, mhz)) in searches.items():
        ordered = sorted(steps)
        line, = axes.plot([c for c, _, _ in ordered], [f for _, _, f in ordered], marker="o", markersize=3,
                          linewidth=1, label=f"{corner}: code {code}, {mhz:.1f} MHz")
        axes.plot([code], [mhz], marker="o", markersize=9, fillstyle="none", color=line.get_color())
    axes.set_xlim(0, 63)
    axes.set_xticks(range(0, 64, 8))
    axes.set_xlabel("trim code")
    axes.set_ylabel("ring frequency, MHz")
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title("Trim search at each corner: codes measured and the code kept (circled)", fontsize=9)
    return figures.save(figure, "trim", "Trim search steps at each corner",
                        READOUT)


def plot_headroom(figures, values):
    tables = [(corner_table(values, row, " phase=35"), label) for row, label in HEADROOM_ROWS]
    figure = figures.new()
    axes = figure.subplots()
    positions = range(len(CORNERS))
    width = 0.8 / len(tables)
    for index, (table, label) in enumerate(tables):
        offset = (index - (len(tables) - 1) / 2) * width
        axes.bar([x + offset for x in positions], [table[c] for c in CORNERS], width, label=label)
    axes.axhline(HEADROOM_LIMIT, color="tab:red", linestyle="--", linewidth=1, label=f"limit {HEADROOM_LIMIT:g} V")
    axes.set_xticks(list(positions), [c.replace("_", "\n") for c in CORNERS], fontsize=8)
    axes.set_ylabel("V above saturation")
    axes.legend(fontsize=7, ncol=2)
    axes.set_title("Drain-source voltage above saturation, running ring, filter at 35 deg", fontsize=9)
    return figures.save(figure, "headroom", "Headroom of the gm stage over the corners", READOUT)


def plot_histogram(figures, run):
    folder, resolution, degrees = read_conversions(run)
    mean = sum(degrees) / len(degrees)
    sigma = (sum((d - mean) ** 2 for d in degrees) / (len(degrees) - 1)) ** 0.5
    figure = figures.new()
    axes = figure.subplots()
    axes.hist(degrees, bins=min(32, max(8, len(degrees) // 8)), color="tab:blue", edgecolor="white")
    axes.axvline(mean, color="black", linewidth=0.8)
    axes.set_xlabel("conversion result, deg")
    axes.set_ylabel("conversions")
    axes.set_title(f"{len(degrees)} conversions at {folder}: mean {mean:.3f} deg, {sigma:.4f} deg rms\n"
                   f"resolution_c = {resolution:g} C rms, limit {RESOLUTION_LIMIT:g}", fontsize=9)
    return figures.save(figure, "histogram", "Conversion histogram from the model", "model")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run folder.")
    parser.add_argument("run", nargs="?", default="build/signoff/yamber_phase", help="sign-off run folder")
    parser.add_argument("--commit", default="", help="commit of the run, named in each plot's footer")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"), help="folder of the PNGs")
    parser.add_argument("--skip", action="append", default=[], choices=PLOTS, help="leave one plot out")
    options = parser.parse_args(arguments)

    run = Path(options.run)
    if not run.is_dir():
        print(f"plots: {run} is not a run folder", file=sys.stderr)
        return 1
    figures = Figures(options.run, options.commit, options.out)

    # read values.csv once, for the plots that need it
    try:
        values = read_values(run)
        missing = None
    except PlotError as error:
        values, missing = None, error

    def needs_values():
        if missing is not None:
            raise missing
        return values

    makers = {"phase": lambda: plot_phase(figures, needs_values()),
              "noise": lambda: plot_noise(figures, needs_values(), run),
              "trim": lambda: plot_trim(figures, run),
              "headroom": lambda: plot_headroom(figures, needs_values()),
              "histogram": lambda: plot_histogram(figures, run)}
    failed = []
    for name in PLOTS:
        if name in options.skip:
            print(f"skipped {name}", flush=True)
            continue
        print(f"drawing {name}", flush=True)
        try:
            makers[name]()
        except PlotError as error:
            failed.append(name)
            stale = figures.out / f"{name}.png"
            if stale.exists():
                stale.unlink()
            print(f"plots: {name} not drawn: {error}", file=sys.stderr, flush=True)
    if failed:
        print(f"plots: {len(failed)} of {len(PLOTS) - len(options.skip)} not drawn: {', '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
