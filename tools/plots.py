#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_records  # noqa: E402
import waveform  # noqa: E402

CONFIG = "qvco"
LIMITS = ROOT / "signoff" / "qvco.limits.toml"
POINT_SOURCES = model_records.SOURCES

BANDS = 16
CORNERS = ("tt", "slow", "fast")
VTUNE_RANGE = (0.2, 1.0)
VTUNE_STEP = 0.025
LINK_RANGE_GHZ = (2.30, 2.60)
KVCO_WINDOW = (200.0, 400.0)
EXTREMES = ("0 C, 1.08 V", "0 C, 1.32 V", "105 C, 1.08 V", "105 C, 1.32 V")
IQ_LIMIT_DEG = 3.0
IQ_STRETCH_DEG = 1.0
PNOISE_CORNER = "slow"
PNOISE_TEMP = 105.0
PNOISE_LIMIT = -104.0
PNOISE_STRETCH = -110.0
PNOISE_OFFSETS = (1e5, 1e7)
PNOISE_ESTIMATE_OFFSET = 1e6
STARTUP_CORNER = "slow"

FIGURE_SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {what} {text!r} is not finite")
    return value


# run folders

@dataclass
class Run:
    folder: Path
    spec: Path

    def bench(self, name, corner):
        folder = self.spec / name / corner
        if not folder.is_dir():
            raise PlotError(f"{folder}: missing, the run holds no {name} bench at {corner}")
        return folder

    def bench_at_temp(self, name, corner, temp):
        # a whole run names the folder slow_temp_105, signoff sim --at temp=105 slow_temp_105.0
        parent = self.spec / name
        prefix = f"{corner}_temp_"
        for folder in sorted(parent.glob(f"{prefix}*")):
            try:
                if float(folder.name.removeprefix(prefix)) == temp:
                    return folder
            except ValueError:
                continue
        raise PlotError(f"{parent / f'{corner}_temp_{temp:g}'}: missing, the run holds no {name} "
                        f"bench at {corner}, {temp:g} C")

    def relative(self, path):
        path = Path(path).resolve()
        try:
            return str(path.relative_to(self.folder.resolve()))
        except ValueError:
            return f"{os.path.relpath(path, ROOT)} (repository)"


def open_run(folder):
    # a whole run holds one folder a configuration, a signoff sim folder holds spec/ itself
    folder = Path(folder)
    for spec in (folder / CONFIG / "spec", folder / "spec"):
        if spec.is_dir():
            return Run(folder, spec)
    raise PlotError(f"{folder}: neither {CONFIG}/spec nor spec is a folder")


def netlist_source(folder):
    """'extracted core' when the run's cells hold qvco_core as extracted, else 'schematic'."""
    path = need(Path(folder) / "cells.spice")
    if re.search(r"^\*\s*qvco_core, extracted", path.read_text(), re.M):
        return "extracted core", path
    return "schematic", path


def corner_label(name):
    """'slow (ss, 1.08 V, 0 C)' from the limits file, with a temperature suffix applied."""
    base, _, rest = name.partition("_temp_")
    limits = tomllib.loads(need(LIMITS).read_text())
    for corner in limits.get("corner", []):
        if corner["name"] == base:
            temp = float(rest) if rest else corner["temp"]
            process = "" if corner["process"] == base else f"{corner['process']}, "
            return f"{base} ({process}{corner['vdd']:g} V, {temp:g} C)"
    raise PlotError(f"{LIMITS}: no corner {base}")


# parsers

SAMPLE_WHERE = re.compile(r"^(\w+) sample (\d+)$")
KVCO_INFO = re.compile(
    r"kvco_tb: band (\d+) VAR (\d+) ICUR (\d+) KVCO (\S+), (\S+), (\S+), (\S+) MHz/V")
KVCO_FIGURE = re.compile(r"^kvco_mhz_v = (\S+)")
MODEL_POINT = re.compile(
    r"model: BAND (\d+), VAR (\d+), ICUR (\d+), VTUNE (\S+) V: model (\S+) GHz, "
    r"transistors (\S+) GHz")
ISF_TERM = re.compile(r"^pnoise: isf term (\S+) dBc/Hz")
FM_TERM = re.compile(r"^pnoise: fm term (\S+): .*, (\S+) dBc/Hz\s*$")
PNOISE_TOTAL = re.compile(r"^l_1mhz_dbc = (\S+)")
CARRIER = re.compile(r"^carrier_ghz = (\S+)")
STARTUP_POST = re.compile(r"waveform\.py startup ([^\s'\"]+) --edge ([^\s'\"]+)")
STARTUP_FIGURE = re.compile(r"^t90_ns = (\S+)", re.M)


def read_values(path):
    path = need(path)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise PlotError(f"{path}: no column {', '.join(sorted(missing))}")
        return list(reader)


def iq_samples(rows, path, name="iq_error"):
    """{corner: [(sample, deg)]} of the rows named name."""
    samples = {}
    for row in rows:
        if row["row"] != name:
            continue
        match = SAMPLE_WHERE.match(row["where"].strip())
        if not match:
            raise PlotError(f"{path}: {name} row at {row['where']!r} names no sample")
        value = number(row["value"], path, f"{name} at {row['where']}")
        samples.setdefault(match[1], []).append((int(match[2]), value))
    if not samples:
        raise PlotError(f"{path}: no {name} row")
    return {corner: sorted(values) for corner, values in samples.items()}


def read_codes(path):
    """{band: (var, icur)} from the trim's codes file."""
    try:
        return model_records.read_codes(need(path))
    except model_records.RecordError as error:
        raise PlotError(str(error))


def read_condition(path):
    """(corner, vdd, temp) of the model bench's condition file."""
    path = need(path)
    fields = path.read_text().split()
    if len(fields) != 3:
        raise PlotError(f"{path}: expected 'corner vdd temp'")
    return fields[0], number(fields[1], path, "vdd"), number(fields[2], path, "temp")


@dataclass
class KvcoBand:
    var: int
    icur: int
    extremes: tuple
    lowest: float
    highest: float


def read_kvco_log(path):
    """{band: KvcoBand} from kvco_tb's output."""
    path = need(path)
    bands = {}
    current = None
    figures = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        info = KVCO_INFO.search(line)
        if info:
            current = int(info[1])
            if current in bands:
                raise PlotError(f"{path}:{line_number}: BAND {current} appears twice")
            values = tuple(number(text, path, f"BAND {current} KVCO") for text in info.groups()[3:])
            bands[current] = (int(info[2]), int(info[3]), values)
            figures[current] = []
            continue
        figure = KVCO_FIGURE.match(line.strip())
        if figure:
            if current is None:
                raise PlotError(f"{path}:{line_number}: kvco_mhz_v before any band line")
            figures[current].append(number(figure[1], path, "kvco_mhz_v"))

    missing = [band for band in range(BANDS) if band not in bands]
    if missing:
        raise PlotError(f"{path}: no KVCO for BAND {' '.join(map(str, missing))}")

    result = {}
    for band, (var, icur, values) in sorted(bands.items()):
        if len(figures[band]) != 2:
            raise PlotError(f"{path}: BAND {band} has {len(figures[band])} kvco_mhz_v lines, "
                            "expected 2")
        lowest, highest = sorted(figures[band])
        # the band line is printed to 0.1 MHz/V, the figures to 0.001
        if abs(lowest - min(values)) > 0.06 or abs(highest - max(values)) > 0.06:
            raise PlotError(f"{path}: BAND {band}: kvco_mhz_v {lowest} and {highest} are not the "
                            f"least and greatest of {values}")
        result[band] = KvcoBand(var, icur, values, lowest, highest)
    return result


@dataclass
class AgreementPoint:
    band: int
    var: int
    icur: int
    vtune: float
    model_ghz: float
    transistor_ghz: float


def read_agreement(path):
    """The model and transistor frequency of every point that the model bench printed."""
    path = need(path)
    points = []
    for line in path.read_text().splitlines():
        match = MODEL_POINT.search(line)
        if match:
            values = [number(text, path, "point") for text in match.groups()[3:]]
            points.append(AgreementPoint(int(match[1]), int(match[2]), int(match[3]), *values))
    if not points:
        raise PlotError(f"{path}: no 'model: BAND ...' point line, the bench did not finish")
    return points


@dataclass
class PhaseNoise:
    isf_dbc: float
    fm_dbc: dict
    total_dbc: float
    carrier_ghz: float


def read_pnoise_log(path):
    path = need(path)
    isf = total = carrier = None
    fm = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if match := ISF_TERM.match(line):
            isf = number(match[1], path, "isf term")
        elif match := FM_TERM.match(line):
            fm[match[1]] = number(match[2], path, f"fm term {match[1]}")
        elif match := PNOISE_TOTAL.match(line):
            total = number(match[1], path, "l_1mhz_dbc")
        elif match := CARRIER.match(line):
            carrier = number(match[1], path, "carrier_ghz")
    for name, value in (("pnoise: isf term", isf), ("l_1mhz_dbc", total)):
        if value is None:
            raise PlotError(f"{path}: no {name} line")

    # every value is printed to 0.01 dB, so a lost term line shows in the sum
    terms = [isf, *fm.values()]
    summed = 10 * math.log10(sum(10 ** (term / 10) for term in terms))
    if abs(summed - total) > 0.05:
        raise PlotError(f"{path}: the terms add up to {summed:.2f} dBc/Hz, the total reads "
                        f"{total:.2f}")
    return PhaseNoise(isf, fm, total, carrier)


def white_line(dbc_at_estimate, offsets):
    """A -20 dB/decade line through the estimate at PNOISE_ESTIMATE_OFFSET."""
    offsets = np.asarray(offsets, dtype=float)
    return dbc_at_estimate - 20 * np.log10(offsets / PNOISE_ESTIMATE_OFFSET)


def read_startup_post(path):
    """[(file, edge_s)] of every startup measurement in the post command."""
    path = need(path)
    found = [(name, number(edge, path, "--edge")) for name, edge in
             STARTUP_POST.findall(path.read_text())]
    if not found:
        raise PlotError(f"{path}: no 'waveform.py startup FILE --edge T' command")
    return found


def read_startup_figures(path):
    path = need(path)
    values = [number(text, path, "t90_ns") for text in STARTUP_FIGURE.findall(path.read_text())]
    if not values:
        raise PlotError(f"{path}: no t90_ns line")
    return values


@dataclass
class StartupTrace:
    band: int
    time: np.ndarray
    signal: np.ndarray
    edge: float
    delay: float
    final: float


def startup_trace(path, edge):
    """The I output of one start and its 90 % point, read as the startup row reads it."""
    path = need(path)
    match = re.search(r"band(\d+)", path.name)
    if not match:
        raise PlotError(f"{path}: the file name names no band")
    try:
        time, signals, _ = waveform.read_wrdata(path)
        delay, final = waveform.startup(time, signals[0], edge)
    except waveform.WaveformError as error:
        raise PlotError(f"{path}: {error}") from None
    return StartupTrace(int(match[1]), time, signals[0], edge, delay, final)


# model

def model_curves(params, codes, vdd, temp, workdir):
    """{band: (vtunes, freqs_hz)} of the model with each band's trimmed codes."""
    for source in POINT_SOURCES:
        need(source)

    count = round((VTUNE_RANGE[1] - VTUNE_RANGE[0]) / VTUNE_STEP) + 1
    vtunes = np.round(np.linspace(*VTUNE_RANGE, count), 4)
    points = [(band, *codes[band], vtune) for band in range(BANDS) for vtune in vtunes]
    try:
        frequencies = model_records.model_frequencies(
            params, [(*point, vdd, temp) for point in points], workdir)
    except model_records.RecordError as error:
        raise PlotError(str(error))

    curves = {}
    for (band, _, _, vtune), frequency in zip(points, frequencies):
        curves.setdefault(band, ([], []))
        curves[band][0].append(vtune)
        curves[band][1].append(frequency)
    return {band: (np.array(x), np.array(y)) for band, (x, y) in curves.items()}


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def new_figure(plt, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)


def plot_freq_vtune(run, out):
    folder = run.bench("model", "tt")
    params = need(folder / "fit" / "params.txt")
    codes_file = need(folder / "trim" / "codes.txt")
    condition_file = need(folder / "condition.txt")
    log = need(folder / "command.log")
    source, cells = netlist_source(folder)

    codes = read_codes(codes_file)
    corner, vdd, temp = read_condition(condition_file)
    points = read_agreement(log)
    for point in points:
        if (point.var, point.icur) != codes[point.band]:
            raise PlotError(f"{log}: BAND {point.band} ran at VAR {point.var}, ICUR {point.icur}, "
                            f"{codes_file} holds VAR {codes[point.band][0]}, "
                            f"ICUR {codes[point.band][1]}")
    with tempfile.TemporaryDirectory(prefix="plots_model_") as workdir:
        curves = model_curves(params, codes, vdd, temp, workdir)

    plt = pyplot()
    figure, axes = new_figure(plt)
    colours = plt.get_cmap("viridis")
    axes.axhspan(*LINK_RANGE_GHZ, color="0.92", zorder=0, label="link frequencies")
    for band, (vtunes, frequencies) in curves.items():
        axes.plot(vtunes, frequencies / 1e9, color=colours(band / (BANDS - 1)), linewidth=1)
    marked = sorted({point.band for point in points})
    for band in marked:
        band_points = [point for point in points if point.band == band]
        axes.plot([point.vtune for point in band_points],
                  [point.transistor_ghz for point in band_points], "o", markersize=5,
                  markerfacecolor="none", color=colours(band / (BANDS - 1)),
                  label=f"BAND {band}, VAR {codes[band][0]}, transistors")
    for band in (0, BANDS - 1):
        vtunes, frequencies = curves[band]
        axes.annotate(f"BAND {band}", (vtunes[-1], frequencies[-1] / 1e9), fontsize=7,
                      xytext=(3, 0), textcoords="offset points", va="center")
    axes.set_xlim(VTUNE_RANGE[0], VTUNE_RANGE[1] + 0.1)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("Frequency (GHz)")
    axes.set_title(f"Frequency at {corner_label(corner)}, trimmed VAR codes\n"
                   f"lines: model, BAND 0 to 15; markers: transistors ({source})", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, linewidth=0.3)
    save(figure, out / "freq_vtune.png")
    return [params, codes_file, condition_file, log, cells, *POINT_SOURCES]


def plot_kvco_bands(run, out):
    logs = {corner: need(run.bench("model", corner) / "trim" / "kvco.log") for corner in CORNERS}
    readings = {corner: read_kvco_log(path) for corner, path in logs.items()}

    plt = pyplot()
    figure, axes = new_figure(plt)
    axes.axhspan(*KVCO_WINDOW, color="0.92", zorder=0)
    for index, limit in enumerate(KVCO_WINDOW):
        label = f"limits {KVCO_WINDOW[0]:g} and {KVCO_WINDOW[1]:g}" if index == 0 else None
        axes.axhline(limit, color="k", linewidth=0.8, linestyle="--", label=label)
    shift = {"tt": 0.0, "slow": -0.22, "fast": 0.22}
    colour = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
    for corner, bands in readings.items():
        x = np.arange(BANDS) + shift[corner]
        low = np.array([bands[band].lowest for band in range(BANDS)])
        high = np.array([bands[band].highest for band in range(BANDS)])
        axes.vlines(x, low, high, color=colour[corner], linewidth=2.5, label=corner)
        for index in range(len(EXTREMES)):
            axes.plot(x, [bands[band].extremes[index] for band in range(BANDS)], "_",
                      color=colour[corner], markersize=5)
    axes.set_xticks(range(BANDS))
    axes.set_xlabel("BAND")
    axes.set_ylabel("KVCO (MHz/V)")
    axes.set_ylim(KVCO_WINDOW[0] - 50, KVCO_WINDOW[1] + 50)
    axes.set_title("KVCO after trim, model, frozen codes, 0.3 to 0.9 V\n"
                   "bars: the four extremes of 0/105 C and 1.08/1.32 V at each corner",
                   fontsize=9)
    axes.legend(fontsize=7, loc="upper right", ncol=4)
    axes.grid(True, axis="y", linewidth=0.3)
    save(figure, out / "kvco_bands.png")
    return list(logs.values())


def plot_phase_noise(run, out):
    folder = run.bench_at_temp("pnoise", PNOISE_CORNER, PNOISE_TEMP)
    log = need(folder / "command.log")
    source, cells = netlist_source(folder)
    noise = read_pnoise_log(log)

    plt = pyplot()
    figure, axes = new_figure(plt)
    offsets = np.logspace(math.log10(PNOISE_OFFSETS[0]), math.log10(PNOISE_OFFSETS[1]), 41)
    terms = [("ISF, white noise across the tanks", noise.isf_dbc)]
    terms += [(f"FM, {name}", value) for name, value in noise.fm_dbc.items()]
    for label, value in terms:
        axes.semilogx(offsets, white_line(value, offsets), linewidth=1,
                      label=f"{label} {value:.1f}")
    axes.semilogx(offsets, white_line(noise.total_dbc, offsets), color="k", linewidth=2,
                  label=f"total {noise.total_dbc:.1f}")
    axes.plot([PNOISE_ESTIMATE_OFFSET], [PNOISE_LIMIT], "kv", markersize=7,
              label=f"limit {PNOISE_LIMIT:g} at 1 MHz")
    axes.plot([PNOISE_ESTIMATE_OFFSET], [PNOISE_STRETCH], "v", color="0.5", markersize=7,
              label=f"stretch {PNOISE_STRETCH:g} at 1 MHz")
    carrier = f", {noise.carrier_ghz:.3f} GHz" if noise.carrier_ghz else ""
    axes.set_xlabel("Offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {corner_label(folder.name)}{carrier}, {source}\n"
                   "scaled from the 1 MHz estimate at -20 dB/decade, white densities, "
                   "no flicker noise", fontsize=9)
    axes.legend(fontsize=6.5, loc="lower left", title="at 1 MHz (dBc/Hz)", title_fontsize=6.5)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out / "phase_noise.png")
    return [log, cells]


def plot_iq_samples(run, out):
    path = need(run.spec / "values.csv")
    samples = iq_samples(read_values(path), path)
    folder = next((run.spec / "iq").glob("*_sample_*"), None)
    if folder is None:
        raise PlotError(f"{run.spec / 'iq'}: no sample folder")
    source, cells = netlist_source(folder)

    plt = pyplot()
    figure, axes = new_figure(plt)
    corners = [corner for corner in CORNERS if corner in samples]
    corners += sorted(set(samples) - set(corners))
    for position, corner in enumerate(corners):
        values = [value for _, value in samples[corner]]
        spread = np.linspace(-0.25, 0.25, len(values)) if len(values) > 1 else np.zeros(1)
        axes.plot(position + spread, values, "o", markersize=4,
                  label=f"{corner}, {len(values)} samples, worst {max(values):.2f} deg")
    axes.axhline(IQ_LIMIT_DEG, color="k", linewidth=1, label=f"limit {IQ_LIMIT_DEG:g} deg")
    axes.axhline(IQ_STRETCH_DEG, color="k", linewidth=1, linestyle="--",
                 label=f"stretch {IQ_STRETCH_DEG:g} deg")
    axes.set_xticks(range(len(corners)), [corner_label(corner) for corner in corners],
                    fontsize=8)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_ylim(0, IQ_LIMIT_DEG * 1.25)
    axes.set_xlabel("Corner, samples in the order of their numbers")
    axes.set_ylabel("I/Q error (deg)")
    axes.set_title(f"I/Q error of every mismatch sample, iq testbench, {source}\n"
                   "the worse of the rising and falling edges", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(True, axis="y", linewidth=0.3)
    save(figure, out / "iq_samples.png")
    return [path, cells]


def plot_startup(run, out):
    folder = run.bench("startup", STARTUP_CORNER)
    command = need(folder / "post.log.cmd")
    post = need(folder / "post.log")
    source, cells = netlist_source(folder)
    traces = [startup_trace(folder / name, edge) for name, edge in read_startup_post(command)]
    row = max(read_startup_figures(post))

    plt = pyplot()
    figure, axes = new_figure(plt, rows=len(traces))
    axes = np.atleast_1d(axes)
    for axis, trace in zip(axes, traces):
        reached = trace.edge + trace.delay
        axis.plot(trace.time * 1e9, trace.signal, linewidth=0.4, color="tab:blue")
        for sign in (1, -1):
            axis.axhline(sign * 0.9 * trace.final, color="0.5", linewidth=0.6, linestyle="--")
        axis.axvline(trace.edge * 1e9, color="k", linewidth=0.6, linestyle=":")
        axis.axvline(reached * 1e9, color="tab:red", linewidth=1)
        axis.text(trace.edge * 1e9 + 0.5, 0.6 * trace.final,
                  f"90 % at {trace.delay * 1e9:.1f} ns after EN", color="tab:red", fontsize=7,
                  va="center", bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
        axis.set_ylabel(f"BAND {trace.band}\nIP - IN (V)", fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("Time (ns), EN's 50 % point dotted")
    axes[0].set_title(f"Start-up from tank noise at {corner_label(STARTUP_CORNER)}, {source}\n"
                      f"I output, 90 % of its final amplitude in red; the startup row reads "
                      f"{row:.1f} ns", fontsize=9)
    save(figure, out / "startup_slow.png")
    return [command, post, cells] + [folder / name for name, _ in read_startup_post(command)]


PLOTS = {
    "freq_vtune": plot_freq_vtune,
    "kvco_bands": plot_kvco_bands,
    "phase_noise": plot_phase_noise,
    "iq_samples": plot_iq_samples,
    "startup_slow": plot_startup,
}


# sources

def read_sources(path):
    """{png: (run, [files])} of an existing sources file."""
    blocks = {}
    current = None
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        if line.startswith(" "):
            if current is None:
                raise PlotError(f"{path}: file line before any plot line")
            blocks[current][1].append(line.strip())
        else:
            name, separator, run = line.partition(" from ")
            if not separator:
                raise PlotError(f"{path}: unparsed line: {line}")
            current = name.strip()
            blocks[current] = (run.strip(), [])
    return blocks


def write_sources(path, made):
    blocks = read_sources(path) if Path(path).is_file() else {}
    blocks.update(made)
    order = [f"{name}.png" for name in PLOTS]
    lines = []
    def rank(png):
        return (order.index(png) if png in order else len(order), png)

    for name in sorted(blocks, key=rank):
        run, files = blocks[name]
        lines.append(f"{name} from {run}")
        lines += [f"    {file}" for file in files]
        lines.append("")
    Path(path).write_text("\n".join(lines))


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a recorded signoff run")
    parser.add_argument("run", help="the folder of a whole signoff run, or of a signoff sim")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--only", action="append", default=[], choices=sorted(PLOTS),
                        metavar="NAME", help=f"one of {', '.join(PLOTS)}; may be repeated")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    names = arguments.only or list(PLOTS)
    made = {}
    try:
        run = open_run(arguments.run)
        out.mkdir(parents=True, exist_ok=True)
        for name in names:
            files = PLOTS[name](run, out)
            made[f"{name}.png"] = (shown(run.folder), [run.relative(file) for file in files])
            print(f"plots: {out / name}.png")
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    finally:
        # a plot made before a later one failed still names its inputs
        if made:
            write_sources(out / "SOURCES.txt", made)
    return 0


if __name__ == "__main__":
    sys.exit(main())
