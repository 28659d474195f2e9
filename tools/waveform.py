#!/usr/bin/env python3
import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WINDOW_CYCLES = 10
WINDOW_GAP = 20e-9
VOID_LIMIT_DEG = 0.05

# a run far from quadrature may never settle, so a bench that must fail on the lead
# prints it with the drift as a figure of its own instead of voiding the run
KEEP_VOID_HELP = ("print the late window's lead and lead_drift_deg of a run whose windows "
                  "differ, instead of voiding it")


class WaveformError(Exception):
    pass


@dataclass
class Window:
    start: float
    stop: float
    frequency: float
    lead_rise_deg: float
    lead_fall_deg: float
    lead_fund_deg: float
    amplitude_i: float
    amplitude_q: float

    @property
    def lead_deg(self):
        return worse_edge(self.lead_rise_deg, self.lead_fall_deg)


# lead_deg is the worse edge's lead and window_delta_deg the larger edge change; a result
# built from one reading alone leaves the per-edge and fundamental leads at lead_deg
@dataclass
class OscResult:
    frequency: float
    lead_deg: float
    vpp_i: float
    vpp_q: float
    window_delta_deg: float
    windows: tuple
    lead_rise_deg: float = None
    lead_fall_deg: float = None
    lead_fund_deg: float = None

    def __post_init__(self):
        for name in ("lead_rise_deg", "lead_fall_deg", "lead_fund_deg"):
            if getattr(self, name) is None:
                setattr(self, name, self.lead_deg)

    @property
    def void(self):
        return abs(self.window_delta_deg) > VOID_LIMIT_DEG


# reading

def read_wrdata(path):
    """Return (time, [signals], names) from a wrdata file, with or without wr_singlescale."""
    path = Path(path)
    # a post script is handed names relative to its run folder
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and not path.is_file() and run_folder:
        path = Path(run_folder) / path
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")

    names = None
    rows = []
    width = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if names is None and not rows:
                    names = fields
                    continue
                raise WaveformError(f"{path}:{number}: non-numeric row: {line.strip()[:80]}")
            if width is None:
                width = len(values)
            elif len(values) != width:
                raise WaveformError(
                    f"{path}:{number}: row has {len(values)} columns, expected {width}")
            rows.append(values)

    if not rows:
        raise WaveformError(f"{path}: no data rows")
    if names is not None and len(names) != width:
        raise WaveformError(f"{path}: header names {len(names)} columns, rows have {width}")
    if width < 2:
        raise WaveformError(f"{path}: need a time column and at least one signal")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value in data")

    # wrdata without wr_singlescale repeats the time column before every signal
    paired = width % 2 == 0 and all(
        np.array_equal(data[:, column], data[:, 0]) for column in range(2, width, 2))
    if names is not None:
        paired = width % 2 == 0 and all(
            names[column] == names[0] for column in range(2, width, 2))
    if paired:
        columns = list(range(1, width, 2))
    else:
        columns = list(range(1, width))

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time is not strictly increasing")
    signals = [data[:, column] for column in columns]
    labels = [names[column] if names else f"column{column + 1}" for column in columns]
    return time, signals, labels


# crossings

def crossings(time, signal, rising=True):
    """Times where the signal crosses zero, by linear interpolation."""
    signal = np.asarray(signal, dtype=float)
    before, after = signal[:-1], signal[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wrap_deg(angle):
    """Map degrees into (-180, 180]."""
    wrapped = math.fmod(angle + 180.0, 360.0)
    if wrapped <= 0:
        wrapped += 360.0
    return wrapped - 180.0


def error_deg(lead):
    return abs(wrap_deg(lead - 90.0))


def worse_edge(rise_deg, fall_deg):
    """The lead of the edge farther from quadrature, rising on a tie."""
    return fall_deg if error_deg(fall_deg) > error_deg(rise_deg) else rise_deg


def lead_deg(edges_i, edges_q, period, kind="rising"):
    """Mean angle by which I leads Q, each I crossing against the nearest Q crossing."""
    if len(edges_q) == 0:
        raise WaveformError(f"no {kind} crossing of Q")
    angles = []
    for edge in edges_i:
        nearest = edges_q[np.argmin(np.abs(edges_q - edge))]
        angles.append(2 * math.pi * (nearest - edge) / period)
    mean = np.angle(np.mean(np.exp(1j * np.array(angles))))
    return wrap_deg(math.degrees(mean))


def fundamental_phase(time, signal, start, stop, frequency):
    """Phase in rad of the sine at frequency in a fit of sine, cosine and constant over start to stop."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)

    # trapezoid weights, because the simulator's time steps are not uniform
    steps = np.diff(grid)
    weights = np.zeros_like(grid)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2

    angle = 2 * math.pi * frequency * (grid - start)
    basis = np.column_stack((np.sin(angle), np.cos(angle), np.ones_like(angle)))
    root = np.sqrt(weights)
    (sine, cosine, _), *_ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    if math.hypot(sine, cosine) == 0:
        raise WaveformError(f"no fundamental in window {start:.4g} to {stop:.4g} s")
    return math.atan2(cosine, sine)


def edge_lead(time, signal_i, signal_q, start, stop, period, rising):
    kind = "rising" if rising else "falling"
    edges_i = crossings(time, signal_i, rising)
    inside = edges_i[(edges_i >= start - 1e-18) & (edges_i <= stop + 1e-18)]
    if len(inside) == 0:
        raise WaveformError(f"no {kind} crossing of I in window {start:.4g} to {stop:.4g} s")
    edges_q = crossings(time, signal_q, rising)
    nearby_q = edges_q[(edges_q >= start - period) & (edges_q <= stop + period)]
    return lead_deg(inside, nearby_q, period, kind)


def measure_window(time, signal_i, signal_q, start, stop):
    edges = crossings(time, signal_i)
    inside = edges[(edges >= start - 1e-18) & (edges <= stop + 1e-18)]
    if len(inside) < 2:
        raise WaveformError(f"too few crossings in window {start:.4g} to {stop:.4g} s")
    start, stop = inside[0], inside[-1]
    period = (stop - start) / (len(inside) - 1)

    # both edges of I and Q clock the samplers, so a duty-cycle error shows on one edge
    # against the other while the fundamentals keep the tanks' own phase
    lead_rise = edge_lead(time, signal_i, signal_q, start, stop, period, rising=True)
    lead_fall = edge_lead(time, signal_i, signal_q, start, stop, period, rising=False)
    phase_i = fundamental_phase(time, signal_i, start, stop, 1 / period)
    phase_q = fundamental_phase(time, signal_q, start, stop, 1 / period)
    lead_fund = wrap_deg(math.degrees(phase_i - phase_q))

    mask = (time >= start) & (time <= stop)
    amplitude_i = (signal_i[mask].max() - signal_i[mask].min()) / 2
    amplitude_q = (signal_q[mask].max() - signal_q[mask].min()) / 2
    return Window(start, stop, 1 / period, lead_rise, lead_fall, lead_fund,
                  amplitude_i, amplitude_q)


def measure_osc(time, signal_i, signal_q, cycles=WINDOW_CYCLES, gap=WINDOW_GAP):
    """Lead angle, frequency and amplitude over two windows whose starts are gap apart."""
    edges = crossings(time, signal_i)
    if len(edges) < cycles + 1:
        raise WaveformError(
            f"too few rising crossings: {len(edges)} found, {cycles + 1} needed per window")

    late_stop = edges[-1]
    late_start = edges[-1 - cycles]
    early_start_target = late_start - gap
    early_candidates = np.nonzero(edges <= early_start_target + 1e-15)[0]
    if len(early_candidates) == 0:
        raise WaveformError(
            f"record too short: no crossing {gap * 1e9:g} ns before the last {cycles} cycles")
    early_index = early_candidates[-1]
    if early_index + cycles >= len(edges):
        raise WaveformError("too few crossings for two windows")
    early_start = edges[early_index]
    early_stop = edges[early_index + cycles]

    early = measure_window(time, signal_i, signal_q, early_start, early_stop)
    late = measure_window(time, signal_i, signal_q, late_start, late_stop)
    delta_rise = wrap_deg(late.lead_rise_deg - early.lead_rise_deg)
    delta_fall = wrap_deg(late.lead_fall_deg - early.lead_fall_deg)
    delta = delta_fall if abs(delta_fall) > abs(delta_rise) else delta_rise
    return OscResult(
        frequency=late.frequency,
        lead_deg=late.lead_deg,
        vpp_i=2 * late.amplitude_i,
        vpp_q=2 * late.amplitude_q,
        window_delta_deg=delta,
        windows=(early, late),
        lead_rise_deg=late.lead_rise_deg,
        lead_fall_deg=late.lead_fall_deg,
        lead_fund_deg=late.lead_fund_deg,
    )


def measure_osc_file(path, cycles=WINDOW_CYCLES, gap=WINDOW_GAP):
    time, signals, _ = read_wrdata(path)
    if len(signals) < 2:
        raise WaveformError(f"{path}: need two signals (I and Q), found {len(signals)}")
    return measure_osc(time, signals[0], signals[1], cycles, gap)


# worst case over runs

def worst(results, keep_void=False):
    """Worst figures over several runs; a void run voids the set unless keep_void."""
    if not results:
        raise WaveformError("no runs given")
    for index, result in enumerate(results):
        if result.void and not keep_void:
            raise WaveformError(
                f"run {index + 1} is void: windows differ by {result.window_delta_deg:.4f} deg")
    farthest = max(results, key=lambda result: error_deg(result.lead_deg))
    return {
        "iq_lead_deg": farthest.lead_deg,
        "iq_error_deg": error_deg(farthest.lead_deg),
        "vpp_min": min(min(result.vpp_i, result.vpp_q) for result in results),
        "f_ghz_min": min(result.frequency for result in results) / 1e9,
        "f_ghz_max": max(result.frequency for result in results) / 1e9,
        "lead_drift_deg": max(abs(result.window_delta_deg) for result in results),
        "iq_error_rise_deg": max(error_deg(result.lead_rise_deg) for result in results),
        "iq_error_fall_deg": max(error_deg(result.lead_fall_deg) for result in results),
        "iq_error_fund_deg": max(error_deg(result.lead_fund_deg) for result in results),
    }


# start-up

def startup(time, signal, edge_time, final_cycles=WINDOW_CYCLES, fraction=0.9):
    """Time from edge_time until |signal| first reaches fraction of its final amplitude."""
    edges = crossings(time, signal)
    if len(edges) < final_cycles + 1:
        raise WaveformError(
            f"too few rising crossings for the final amplitude: {len(edges)} found")
    amplitudes = []
    for start, stop in zip(edges[-1 - final_cycles:-1], edges[-final_cycles:]):
        cycle = signal[(time >= start) & (time <= stop)]
        amplitudes.append((cycle.max() - cycle.min()) / 2)
    final = float(np.mean(amplitudes))
    if final <= 0:
        raise WaveformError("no final amplitude")

    level = fraction * final
    after = time >= edge_time
    magnitude = np.abs(signal)
    above = np.nonzero(after & (magnitude >= level))[0]
    if len(above) == 0:
        raise WaveformError("envelope never reaches the threshold")
    index = above[0]
    if index == 0 or not after[index - 1]:
        reached = time[index]
    else:
        low, high = magnitude[index - 1], magnitude[index]
        reached = time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
    return reached - edge_time, final


# command line

def select_figures(figures, renames, only):
    """Keep the names in only (all when empty), then rename OLD=NEW pairs."""
    table = {}
    for pair in renames:
        old, separator, new = pair.partition("=")
        if not separator or not old or not new:
            raise WaveformError(f"bad --rename {pair!r}, expected OLD=NEW")
        if old not in figures:
            raise WaveformError(f"--rename names no figure {old!r}")
        table[old] = new
    for name in only:
        if name not in figures:
            raise WaveformError(f"--only names no figure {name!r}")
    kept = {name: value for name, value in figures.items() if not only or name in only}
    return {table.get(name, name): value for name, value in kept.items()}


def print_figures(figures, prefix):
    for name, value in figures.items():
        label = f"{prefix}_{name}" if prefix else name
        print(f"{label} = {value:.6g}")


def osc_figures(result):
    return {
        "iq_lead_deg": result.lead_deg,
        "f_ghz": result.frequency / 1e9,
        "vpp_i": result.vpp_i,
        "vpp_q": result.vpp_q,
        "lead_drift_deg": abs(result.window_delta_deg),
        "iq_error_deg": error_deg(result.lead_deg),
        "iq_error_rise_deg": error_deg(result.lead_rise_deg),
        "iq_error_fall_deg": error_deg(result.lead_fall_deg),
        "iq_error_fund_deg": error_deg(result.lead_fund_deg),
    }


def void_message(path, result, kept=False):
    early, late = result.windows
    state = "unsettled run kept for its figures" if kept else "void run"
    return (f"{path}: {state}, lead angle at rising and falling edges "
            f"{early.lead_rise_deg:.4f} and {early.lead_fall_deg:.4f} deg in the window from "
            f"{early.start * 1e9:.3f} ns and {late.lead_rise_deg:.4f} and "
            f"{late.lead_fall_deg:.4f} deg in the window from {late.start * 1e9:.3f} ns "
            f"differ by more than {VOID_LIMIT_DEG} deg")


def main(argv=None):
    parser = argparse.ArgumentParser(description="oscillator waveform measurements")
    commands = parser.add_subparsers(dest="command", required=True)

    osc = commands.add_parser("osc", help="lead angle, frequency and swing of I and Q")
    osc.add_argument("file")
    osc.add_argument("--prefix", default="")
    osc.add_argument("--rename", action="append", default=[], metavar="OLD=NEW")
    osc.add_argument("--only", action="append", default=[], metavar="NAME")
    osc.add_argument("--cycles", type=int, default=WINDOW_CYCLES)
    osc.add_argument("--gap", type=float, default=WINDOW_GAP, help="window start spacing in s")
    osc.add_argument("--keep-void", action="store_true", help=KEEP_VOID_HELP)

    worst_parser = commands.add_parser("worst", help="worst figures over several runs")
    worst_parser.add_argument("files", nargs="+")
    worst_parser.add_argument("--prefix", default="")
    worst_parser.add_argument("--rename", action="append", default=[], metavar="OLD=NEW")
    worst_parser.add_argument("--only", action="append", default=[], metavar="NAME")
    worst_parser.add_argument("--cycles", type=int, default=WINDOW_CYCLES)
    worst_parser.add_argument("--gap", type=float, default=WINDOW_GAP)
    worst_parser.add_argument("--keep-void", action="store_true", help=KEEP_VOID_HELP)

    start = commands.add_parser("startup", help="time from enable to 90% of final amplitude")
    start.add_argument("file")
    start.add_argument("--edge", type=float, required=True, help="enable 50%% time in s")
    start.add_argument("--prefix", default="")
    start.add_argument("--rename", action="append", default=[], metavar="OLD=NEW")
    start.add_argument("--only", action="append", default=[], metavar="NAME")
    start.add_argument("--final-cycles", type=int, default=WINDOW_CYCLES)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "osc":
            result = measure_osc_file(arguments.file, arguments.cycles, arguments.gap)
            if result.void:
                print(void_message(arguments.file, result, arguments.keep_void), file=sys.stderr)
                if not arguments.keep_void:
                    return 2
            print_figures(select_figures(osc_figures(result), arguments.rename, arguments.only), arguments.prefix)

        elif arguments.command == "worst":
            results = []
            for path in arguments.files:
                result = measure_osc_file(path, arguments.cycles, arguments.gap)
                if result.void:
                    print(void_message(path, result, arguments.keep_void), file=sys.stderr)
                    if not arguments.keep_void:
                        return 2
                results.append(result)
            figures = worst(results, arguments.keep_void)
            print_figures(select_figures(figures, arguments.rename, arguments.only), arguments.prefix)

        else:
            time, signals, _ = read_wrdata(arguments.file)
            delay, _ = startup(time, signals[0], arguments.edge, arguments.final_cycles)
            figures = {"startup_ns": delay * 1e9}
            if len(signals) > 1:
                for signal in signals[1:]:
                    other, _ = startup(time, signal, arguments.edge, arguments.final_cycles)
                    figures["startup_ns"] = max(figures["startup_ns"], other * 1e9)
                edges = crossings(time, signals[0])
                cycles = min(arguments.final_cycles, len(edges) - 1)
                window = measure_window(time, signals[0], signals[1],
                                        edges[-1 - cycles], edges[-1])
                figures["iq_lead_sign"] = 1.0 if window.lead_deg > 0 else -1.0
            print_figures(select_figures(figures, arguments.rename, arguments.only), arguments.prefix)
    except WaveformError as error:
        print(f"waveform: error: {error}", file=sys.stderr)
        return 1
    except (ValueError, IndexError, OSError) as error:
        print(f"waveform: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
