#!/usr/bin/env python3
"""Phase-noise estimate of an LC oscillator: impulse sensitivity function with .noise across the
tanks, plus the frequency modulation by low-frequency noise on its bias and control nodes.

Methods: A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators",
IEEE Journal of Solid-State Circuits, 1998, sections on the impulse sensitivity function and on
phase noise due to white noise sources. IEEE Std 1139, "Standard Definitions of Physical Quantities
for Fundamental Frequency and Time Metrology - Random Instabilities", definitions of L(f) and of the
spectral densities of phase and frequency fluctuations.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import crossings  # noqa: E402

TRACK_PHASE_DEG = 0.1
TRACK_AMPLITUDE = 1e-3
BALANCE_LIMIT = 0.01
FM_STEP_RANGE = (1e-3, 0.1)
FM_CURVATURE_LIMIT = 0.2

# ngspice keeps going after many of these, so the log is read as well as the exit code
LOG_FAILURES = re.compile(
    r"error|aborted|timestep too small|singular matrix|could not find|no such|"
    r"unknown (?:subckt|model|parameter|device)|not found|cannot|can't|fatal|ignored|not a valid",
    re.IGNORECASE)
LOG_BENIGN = re.compile(r"no compatibility mode selected|errorcheck", re.IGNORECASE)


class EstimatorError(Exception):
    pass


@dataclass
class FmTerm:
    name: str
    nodes: list
    current: float
    holds: str = ""
    held: list = field(default_factory=list)
    # volts: noise voltage at the offset times df/dV; amps: the noise referred to a current into
    # the nodes at the DC operating point, times df/dI of the oscillating circuit
    refer: str = "volts"


@dataclass
class Setup:
    circuit: str
    tanks: list
    step: float
    stop: float
    charge: float
    noise_band: tuple
    workdir: Path
    includes: list = field(default_factory=list)
    record_start: float = 0.0
    start_ic: dict = field(default_factory=dict)
    start_uic: bool = False
    phases: int = 16
    offset: float = 1e6
    jobs: int = 1
    spiceinit: Path = None
    settle_cycles: int = 5
    measure_cycles: int = 10
    pulse_fraction: float = 0.02
    pulses_per_run: int = 4
    noise_points: int = 13
    fm_terms: list = field(default_factory=list)
    fm_stop: float = 0.0
    fm_quiet: list = field(default_factory=list)
    fm_quiet_reason: str = ""
    ngspice: str = "ngspice"
    # node pairs that take each tank's charge and .noise source in its place; the phase is
    # still read across the tank
    injections: list = field(default_factory=list)


@dataclass
class Tracking:
    phase_deg: float
    amplitude: float
    cycles: int


@dataclass
class TankResult:
    tank: tuple
    sensitivity: np.ndarray
    sensitivity_rms: float
    density: float
    balance: float
    scatter: float


@dataclass
class StepRun:
    frequency: float
    voltages: np.ndarray


@dataclass
class FmResult:
    term: FmTerm
    step_volts: float
    slope: float
    dynamic: complex
    transfers: dict
    impedance: float
    impedance_dc: float
    curvature: float
    density: float
    quiet: float
    contributors: list
    sensitivity: float
    referred: float
    phase_noise: float


@dataclass
class Estimate:
    phase_noise_dbc: float
    isf_dbc: float
    fm_dbc: float
    carrier: float
    offset: float
    tracking: Tracking
    tanks: list
    fm: list


def dbc(value):
    if not value > 0 or not math.isfinite(value):
        raise EstimatorError(f"phase noise {value!r} is not a positive finite power")
    return 10 * math.log10(value)


def fm_phase_noise(frequency_density, offset):
    # narrow-band FM, single sideband: L(f) = S_phi(f)/2 and S_phi(f) = S_df(f)/f^2 (IEEE Std 1139),
    # so a node of density S_v (V^2/Hz) through a slope K (Hz/V) gives L = K^2 S_v/(2 f^2). A tone
    # of rms deviation df at f agrees: each sideband is (df sqrt 2/(2 f))^2 = df^2/(2 f^2).
    return frequency_density / (2 * offset ** 2)


# raw files

def read_raw(path):
    """Vectors of a real ngspice raw file (binary or ascii) as a dict of numpy arrays."""
    path = Path(path)
    if not path.is_file():
        raise EstimatorError(f"{path}: simulation wrote no raw file")
    data = path.read_bytes()

    binary = data.find(b"Binary:\n")
    ascii_start = data.find(b"Values:\n")
    if binary < 0 and ascii_start < 0:
        raise EstimatorError(f"{path}: no data section in raw file")
    marker = binary if binary >= 0 else ascii_start
    header = data[:marker].decode(errors="replace").splitlines()

    count = points = None
    names = []
    flags = ""
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            flags = line.split(":", 1)[1].strip().lower()
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables:
            fields = line.split()
            if len(fields) < 3:
                raise EstimatorError(f"{path}: unparsed variable line: {line!r}")
            names.append(fields[1].lower())
    if count is None or points is None or len(names) != count:
        raise EstimatorError(f"{path}: raw header incomplete")
    if "complex" in flags:
        raise EstimatorError(f"{path}: complex raw data is not expected here")

    if binary >= 0:
        body = data[binary + len(b"Binary:\n"):]
        if len(body) < 8 * count * points:
            raise EstimatorError(f"{path}: raw data truncated")
        values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    else:
        tokens = data[ascii_start + len(b"Values:\n"):].decode().split()
        numbers = []
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if len(row) != count + 1:
                raise EstimatorError(f"{path}: raw data truncated")
            numbers.append([float(value) for value in row[1:]])
        values = np.array(numbers)

    if not np.all(np.isfinite(values)):
        raise EstimatorError(f"{path}: NaN or infinite value in simulation output")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def node_vector(vectors, node):
    if node == "0":
        return 0.0
    key = f"v({node.lower()})"
    if key not in vectors:
        raise EstimatorError(f"node {node} was not saved by the simulation")
    return vectors[key]


def differential(vectors, tank):
    return node_vector(vectors, tank[0]) - node_vector(vectors, tank[1])


# decks

def read_circuit(text):
    lines = text.rstrip().splitlines()
    while lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    for line in lines[1:]:
        word = line.strip().lower().split(" ")[0]
        if word in (".control", ".tran", ".noise", ".op", ".ic", ".end"):
            raise EstimatorError(
                f"circuit text must hold no {word} line; the estimator writes its own")
    if not lines:
        raise EstimatorError("circuit text is empty")
    return lines


def deck(setup, body, control):
    circuit = read_circuit(setup.circuit)
    lines = [circuit[0]]
    lines += [f".include {Path(include).resolve()}" for include in setup.includes]
    lines += circuit[1:]
    lines += body
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    lines += control
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def source_lines(tanks, values):
    # each tank gets a current source that drives charge into its first node
    return [f"ipnoise{index + 1} {negative} {positive} {values[index]}"
            for index, (positive, negative) in enumerate(tanks)]


def injection_pairs(setup):
    if not setup.injections:
        return setup.tanks
    if len(setup.injections) != len(setup.tanks):
        raise EstimatorError(f"{len(setup.injections)} injection pairs for "
                             f"{len(setup.tanks)} tanks")
    return setup.injections


def probe(term):
    return f"pnoise_fm_{term.name}"


def fm_lines(terms, stepped=None, sign=0, ac=None):
    """Probe and step sources of every term; the stepped term's sources carry sign times its
    current, and the ac term's sources carry ac 1."""
    lines = []
    for term in terms:
        mean = " + ".join(f"v({node})" for node in term.nodes)
        lines.append(f"bpnoise_fm_{term.name} {probe(term)} 0 v=({mean})/{len(term.nodes)}")
        value = sign * term.current if term.name == stepped else 0.0
        extra = " ac 1" if term.name == ac else ""
        for index, node in enumerate(term.nodes):
            lines.append(f"ipnoise_fm_{term.name}_{index + 1} 0 {node} dc {value:.9e}{extra}")
    return lines


def ic_lines(voltages):
    return [f".ic v({node})={value:.15e}" for node, value in voltages.items()]


def save_line(tanks, terms=()):
    nodes = sorted({node for tank in tanks for node in tank if node != "0"})
    nodes += [probe(term) for term in terms]
    return "save " + " ".join(f"v({node})" for node in nodes)


def run(setup, name, text):
    folder = Path(setup.workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(text)
    spiceinit = spiceinit_file(setup)
    if spiceinit is not None:
        shutil.copy(spiceinit, folder / ".spiceinit")
    try:
        completed = subprocess.run([setup.ngspice, "-b", "deck.cir"], cwd=folder,
                                   capture_output=True, text=True)
    except FileNotFoundError:
        raise EstimatorError(f"{setup.ngspice}: simulator not found")
    log = completed.stdout + completed.stderr
    (folder / "run.log").write_text(log)

    if completed.returncode != 0:
        raise EstimatorError(
            f"{name}: ngspice exited with {completed.returncode}: {first_failure(log)}")
    failure = first_failure(log)
    if failure:
        raise EstimatorError(f"{name}: ngspice reported: {failure}")
    return folder, log


def first_failure(log):
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    for index, line in enumerate(lines):
        if LOG_FAILURES.search(line) and not LOG_BENIGN.search(line):
            return " / ".join(lines[index:index + 3])
    return ""


def spiceinit_file(setup):
    if setup.spiceinit is not None:
        candidate = Path(setup.spiceinit)
        if candidate.is_dir():
            candidate = candidate / ".spiceinit"
        if not candidate.is_file():
            raise EstimatorError(f"{candidate}: no .spiceinit there")
        return candidate
    for folder in (os.environ.get("SIGNOFF_DIR"), os.getcwd()):
        if folder and (Path(folder) / ".spiceinit").is_file():
            return Path(folder) / ".spiceinit"
    return None


def parallel(setup, function, items):
    if setup.jobs <= 1:
        return [function(item) for item in items]
    with ThreadPoolExecutor(max_workers=setup.jobs) as pool:
        return list(pool.map(function, items))


# measurements on records

def edges(time, signal):
    return np.sort(np.concatenate([crossings(time, signal), crossings(time, signal, False)]))


def carrier(time, signal):
    rising = crossings(time, signal)
    if len(rising) < 3:
        raise EstimatorError("too few cycles in the saved run to find the carrier")
    cycles = min(len(rising) - 1, 20)
    return cycles / (rising[-1] - rising[-1 - cycles])


def peak(time, signal, start, stop, sign):
    mask = np.nonzero((time >= start) & (time <= stop))[0]
    index = mask[np.argmax(sign * signal[mask])]
    if 0 < index < len(signal) - 1:
        t0, t1, t2 = time[index - 1:index + 2]
        y0, y1, y2 = signal[index - 1:index + 2]
        # parabola through three unequally spaced points
        denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
        a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denominator
        b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / denominator
        c = (t1 * t2 * (t1 - t2) * y0 + t2 * t0 * (t2 - t0) * y1
             + t0 * t1 * (t0 - t1) * y2) / denominator
        if a * sign < 0:
            vertex = -b / (2 * a)
            if t0 <= vertex <= t2:
                return a * vertex * vertex + b * vertex + c
    return signal[index]


def cycle_amplitudes(time, signal, rising):
    return np.array([(peak(time, signal, start, stop, 1) - peak(time, signal, start, stop, -1)) / 2
                     for start, stop in zip(rising[:-1], rising[1:])])


def matched_shift(reference, other):
    """Mean and spread of other minus reference over matched crossings."""
    if len(reference) == 0 or len(other) == 0:
        raise EstimatorError("no crossings to compare")
    index = np.clip(np.searchsorted(other, reference), 1, len(other) - 1)
    left, right = other[index - 1], other[index]
    nearest = np.where(np.abs(left - reference) < np.abs(right - reference), left, right)
    differences = nearest - reference
    return float(np.mean(differences)), float(np.std(differences)), differences


def tracking(saved_time, saved_signal, other_time, other_signal, t_ref, frequency, cycles):
    """Worst phase and amplitude error of other (time from t_ref) against saved over cycles."""
    period = 1 / frequency
    span = cycles * period
    saved_mask = (saved_time >= t_ref) & (saved_time <= t_ref + span + period)
    time_a = saved_time[saved_mask] - t_ref
    signal_a = saved_signal[saved_mask]
    other_mask = other_time <= span + period
    time_b = other_time[other_mask]
    signal_b = other_signal[other_mask]

    edges_a = edges(time_a, signal_a)
    edges_a = edges_a[edges_a <= span]
    edges_b = edges(time_b, signal_b)
    if len(edges_a) < 2 * cycles - 1 or len(edges_b) < 2 * cycles - 1:
        raise EstimatorError(
            f"tracking needs {cycles} cycles: saved run has {len(edges_a) / 2:.1f}, "
            f"the other has {len(edges_b) / 2:.1f}")
    _, _, differences = matched_shift(edges_a, edges_b)
    phase = float(np.max(np.abs(differences))) * frequency * 360

    rising_a = crossings(time_a, signal_a)
    rising_a = rising_a[rising_a <= span]
    rising_b = crossings(time_b, signal_b)
    count = min(len(rising_a), len(rising_b)) - 1
    if count < cycles - 2:
        raise EstimatorError("tracking: too few whole cycles to compare amplitude")
    amplitude_a = cycle_amplitudes(time_a, signal_a, rising_a[:count + 1])
    amplitude_b = cycle_amplitudes(time_b, signal_b, rising_b[:count + 1])
    amplitude = float(np.max(np.abs(amplitude_b / amplitude_a - 1)))
    return Tracking(phase, amplitude, cycles)


# noise analysis

def noise_run(setup, name, output, source, low, high, points, control=(), body=(),
              devices=False, after=()):
    """Output and input noise per point (V or A per sqrt(Hz)), the log, and with devices the
    output noise of every device at the one point."""
    lines = ["op"] + list(control) + [
        f"noise {output} {source} lin {points} {low:.6e} {high:.6e}" + (" 1" if devices else ""),
        "setplot noise1",
        "unset wr_vecnames",
        "unset wr_singlescale",
        "wrdata spectrum.txt onoise_spectrum inoise_spectrum",
    ]
    if devices:
        if points != 1:
            raise EstimatorError(f"{name}: device noise is read at one point only")
        lines += ['echo "pnoise_devices_begin"', "print all", 'echo "pnoise_devices_end"']
    lines += list(after)
    folder, log = run(setup, name, deck(setup, noise_body(setup, source) + list(body), lines))
    if re.search(r"transient op", log, re.IGNORECASE):
        raise EstimatorError(
            f"{name}: the operating point needed a transient op, so .noise would not run at "
            "the balanced state")

    path = folder / "spectrum.txt"
    if not path.is_file():
        raise EstimatorError(f"{name}: no noise spectrum written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise EstimatorError(f"{path}:{number}: unparsed line: {line.strip()}")
    # wrdata repeats the scale before every vector
    if len(rows) != points or any(len(row) != 4 for row in rows):
        raise EstimatorError(f"{path}: expected {points} rows of frequency and two values")
    table = np.array(rows)
    output_noise, input_noise = table[:, 1], table[:, 3]
    if not np.all(np.isfinite(table)) or np.any(output_noise <= 0) or np.any(input_noise <= 0):
        raise EstimatorError(f"{path}: noise is NaN, zero or negative")

    contributions = {}
    if devices:
        block = re.search(r"^pnoise_devices_begin$(.*)^pnoise_devices_end$", log,
                          re.MULTILINE | re.DOTALL)
        if block:
            for match in re.finditer(r"^onoise_(\S+) = (\S+)$", block.group(1), re.MULTILINE):
                if match.group(1) != "spectrum":
                    contributions[match.group(1)] = float(match.group(2))
        if not contributions:
            raise EstimatorError(f"{name}: no per-device noise in the log")
    return output_noise, input_noise, contributions, log


def noise_body(setup, source):
    tank_values = ["0"] * len(setup.tanks)
    match = re.fullmatch(r"ipnoise(\d+)", source)
    if match:
        tank_values[int(match.group(1)) - 1] = "dc 0 ac 1"
    stepped = re.fullmatch(r"ipnoise_fm_([a-z0-9]+)_1", source)
    return (source_lines(injection_pairs(setup), tank_values)
            + fm_lines(setup.fm_terms, ac=stepped.group(1) if stepped else None))


def noise_density(setup, index):
    """Mean input-referred current density (A^2/Hz) across tank index over the band, and the
    tank's DC voltage."""
    tank = setup.tanks[index]
    low, high = setup.noise_band
    balance = (f"let pnoise_balance = v({tank[0]}) - v({tank[1]})" if tank[1] != "0"
               else f"let pnoise_balance = v({tank[0]})")
    control = [balance, 'echo "pnoise_balance = $&pnoise_balance"']
    _, input_noise, _, log = noise_run(
        setup, f"noise_tank{index + 1}", f"v({tank[0]},{tank[1]})", f"ipnoise{index + 1}",
        low, high, setup.noise_points, control)
    match = re.search(r"^pnoise_balance = (\S+)", log, re.MULTILINE)
    if not match:
        raise EstimatorError(f"noise_tank{index + 1}: no operating point value in the log")
    return float(np.mean(input_noise ** 2)), float(match.group(1))


# impulse sensitivity: no restart. ngspice-45 resumes a snapshot with its devices at 27 C whatever
# the run's temperature, and .ic can't set the kit's internal MOS nodes, so the pulses go one after
# another into one long run, each judged against a twin run with no injection (the saved run)

def idle_sources(setup):
    return [f"pwl(0 0 {setup.stop:.9e} 0)"] * len(setup.tanks)


def transient(setup, name, sources, stop, fm_body=None, save_probes=False):
    body = source_lines(injection_pairs(setup), sources)
    body += fm_body if fm_body is not None else fm_lines(setup.fm_terms)
    body += ic_lines(setup.start_ic)
    uic = " uic" if setup.start_uic else ""
    terms = setup.fm_terms if save_probes else ()
    control = [save_line(setup.tanks, terms),
               f"tran {setup.step:.6e} {stop:.6e} {setup.record_start:.6e} {setup.step:.6e}{uic}",
               "write run.raw"]
    folder, _ = run(setup, name, deck(setup, body, control))
    return read_raw(folder / "run.raw")


def sequence_plan(setup, reference, frequency):
    """Pulse centres for every tank and run: (tank, run, [(phase index, centre), ...])."""
    period = 1 / frequency
    spacing = setup.settle_cycles + setup.measure_cycles + 1
    signal = differential(reference, setup.tanks[0])
    rising = crossings(reference["time"], signal)
    first = np.nonzero(rising >= setup.record_start + (setup.measure_cycles + 2) * period)[0]
    if len(first) == 0:
        raise EstimatorError("saved run too short: no cycle for the window before the pulses")
    first = int(first[0])
    per_run = max(1, setup.pulses_per_run)
    groups = [list(range(start, min(start + per_run, setup.phases)))
              for start in range(0, setup.phases, per_run)]
    plan = []
    for tank_index in range(len(setup.tanks)):
        for run_index, group in enumerate(groups):
            pulses = []
            for order, phase in enumerate(group):
                cycle = first + order * spacing
                if cycle + spacing + 1 >= len(rising):
                    raise EstimatorError(
                        f"saved run too short: {len(group)} pulses of {spacing} cycles each "
                        "must fit after the window before the pulses")
                local = rising[cycle + 1] - rising[cycle]
                pulses.append((phase, rising[cycle] + phase * local / setup.phases))
            plan.append((tank_index, run_index, pulses))
    return plan


def pulse_train(pulses, width, charge, stop):
    points = ["0 0"]
    height = 2 * charge / width
    for _, center in pulses:
        points += [f"{center - width / 2:.9e} 0", f"{center:.9e} {height:.9e}",
                   f"{center + width / 2:.9e} 0"]
    points.append(f"{stop:.9e} 0")
    return f"pwl({' '.join(points)})"


def inject(setup, reference, frequency, item):
    tank_index, run_index, pulses = item
    period = 1 / frequency
    width = setup.pulse_fraction * period
    stop = min(setup.stop, pulses[-1][1] + (setup.settle_cycles + setup.measure_cycles + 1)
               * period)
    # the same idle source as the saved run, so that both take the same steps up to the first pulse
    sources = idle_sources(setup)
    sources[tank_index] = pulse_train(pulses, width, setup.charge, setup.stop)
    name = f"inject_tank{tank_index + 1}_run{run_index + 1:02d}"
    vectors = transient(setup, name, sources, stop)
    tank = setup.tanks[tank_index]
    saved = differential(reference, tank)
    injected = differential(vectors, tank)
    base = edges(reference["time"], saved)
    shifted = edges(vectors["time"], injected)

    # the window before the first pulse: the injected run must track the saved run
    before = pulses[0][1] - (setup.measure_cycles + 1) * period
    after = vectors["time"] >= before
    track = tracking(reference["time"], saved, vectors["time"][after] - before,
                     injected[after], before, frequency, setup.measure_cycles)
    window = base[(base >= before) & (base <= before + setup.measure_cycles * period)]
    previous, previous_spread, _ = matched_shift(window, shifted)
    rising = crossings(reference["time"], saved)
    rows = []
    for phase, center in pulses:
        start = center + setup.settle_cycles * period
        window = base[(base >= start) & (base <= start + setup.measure_cycles * period)]
        if len(window) < setup.measure_cycles:
            raise EstimatorError(f"{name}: too few crossings in the measuring window")
        shift, spread, _ = matched_shift(window, shifted)
        # the injected run lags the saved one by the earlier shifts, so the pulse's phase is
        # taken against the injected run's own crossing
        last = rising[rising <= center - previous]
        if len(last) == 0:
            raise EstimatorError(f"{name}: no rising crossing before the pulse at {center:.6g} s")
        fraction = ((center - previous - last[-1]) * frequency) % 1
        # a crossing that comes earlier is a phase advance
        rows.append((tank_index, fraction, -2 * math.pi * frequency * (shift - previous),
                     2 * math.pi * frequency * math.hypot(spread, previous_spread)))
        previous, previous_spread = shift, spread
    return rows, track


def rms_periodic(phases, values):
    """rms over one period of samples at the given phase fractions (0 to 1), by trapezoids."""
    order = np.argsort(phases)
    phases, values = np.asarray(phases)[order], np.asarray(values)[order]
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1]]))
    # each sample holds half of the gap on either side of it
    weights = (gaps + np.roll(gaps, 1)) / 2
    return float(np.sqrt(np.sum(weights * values ** 2) / np.sum(weights)))


def combine_isf(setup, rows, densities, amplitudes):
    """rows: (tank index, phase fraction, phase shift in rad, scatter in rad) per injection.
    Returns the linear phase noise and the tank results."""
    tanks = []
    total = 0.0
    for tank_index, tank in enumerate(setup.tanks):
        mine = [row for row in rows if row[0] == tank_index]
        shifts = np.array([row[2] for row in mine])
        phases = np.array([row[1] for row in mine])
        scatter = max(row[3] for row in mine)
        sensitivity = shifts / setup.charge
        if not np.all(np.isfinite(sensitivity)):
            raise EstimatorError(f"tank {tank}: NaN in the sensitivity")
        if np.max(np.abs(shifts)) < 10 * scatter:
            raise EstimatorError(
                f"tank {tank}: phase shifts (largest {np.max(np.abs(shifts)):.3g} rad) are within "
                f"10 times their scatter ({scatter:.3g} rad); raise the charge")
        density, balance = densities[tank_index]
        if abs(balance) > BALANCE_LIMIT * amplitudes[tank_index]:
            raise EstimatorError(
                f"tank {tank}: operating point is not balanced ({balance:.4g} V across the tank)")
        rms = rms_periodic(phases, sensitivity)
        total += rms ** 2 * density / (2 * (2 * math.pi * setup.offset) ** 2)
        tanks.append(TankResult(tank, sensitivity, rms, density, balance, scatter))
    return total, tanks


# frequency modulation: each term's probe is the mean of its nodes. Two runs step a small current
# into every node of the term, plus and minus, and give the frequency, the probe's mean and so
# df/dV and the impedance in the oscillating circuit. The term's .noise holds its listed nodes
# (the other terms' nodes, as a rule) at AC ground, so that each device's noise is counted once,
# at the node where it enters.

def window_figures(setup, vectors, name):
    time = vectors["time"]
    signal = differential(vectors, setup.tanks[0])
    keep = (time >= setup.record_start) & (time <= setup.fm_stop)
    rising = crossings(time[keep], signal[keep])
    if len(rising) < 5:
        raise EstimatorError(f"{name}: too few cycles between {setup.record_start:.3g} s and "
                             f"{setup.fm_stop:.3g} s to measure the frequency")
    frequency = (len(rising) - 1) / (rising[-1] - rising[0])
    inside = (time >= rising[0]) & (time <= rising[-1])
    voltages = []
    for term in setup.fm_terms:
        values = node_vector(vectors, probe(term))
        voltages.append(float(np.trapezoid(values[inside], time[inside])
                              / (time[inside][-1] - time[inside][0])))
    return StepRun(frequency, np.array(voltages))


def step_run(setup, item):
    term, sign = item
    name = f"fm_{term.name}_{'plus' if sign > 0 else 'minus'}"
    body = fm_lines(setup.fm_terms, term.name, sign)
    vectors = transient(setup, name, idle_sources(setup), setup.fm_stop, body, save_probes=True)
    return window_figures(setup, vectors, name)


def step_slope(term, index, plus, minus, center=None):
    """df/dV of the term's probe, its step in V, impedance (V/A into each node) and the centre
    run's distance from the middle of the two steps, in steps."""
    move = (plus.voltages[index] - minus.voltages[index]) / 2
    if not FM_STEP_RANGE[0] <= abs(move) <= FM_STEP_RANGE[1]:
        raise EstimatorError(
            f"fm term {term.name}: a step of {term.current:.3g} A moves its probe by "
            f"{move * 1e3:+.3g} mV, outside {FM_STEP_RANGE[0] * 1e3:g} to "
            f"{FM_STEP_RANGE[1] * 1e3:g} mV; choose another current")
    if move * term.current < 0:
        raise EstimatorError(f"fm term {term.name}: current into the nodes lowered their voltage")
    slope = (plus.frequency - minus.frequency) / (2 * move)
    curvature = 0.0
    if center is not None:
        middle = (plus.voltages[index] + minus.voltages[index]) / 2
        curvature = (center.voltages[index] - middle) / move
        if abs(curvature) > FM_CURVATURE_LIMIT:
            raise EstimatorError(
                f"fm term {term.name}: the unstepped run sits {curvature:+.2f} of a step off "
                "the middle of the plus and minus runs; the step is not small")
    return slope, move, move / term.current, curvature


def fm_noise(setup, term):
    """Density (V^2/Hz) of the term's probe at the offset less the quiet devices, the quiet
    part, the impedance at the offset (V/A into each node) and the three largest shares."""
    name = f"noise_fm_{term.name}"
    body = [f"cpnoise_hold_{index + 1} {node} 0 1" for index, node in enumerate(term.held)]
    control = [f"ac lin 1 {setup.offset:.6e} {setup.offset:.6e}",
               f"let pnoise_impedance = mag(v({probe(term)}))",
               'echo "pnoise_impedance = $&pnoise_impedance"']
    output, _, devices, log = noise_run(setup, name, f"v({probe(term)})",
                                        f"ipnoise_fm_{term.name}_1", setup.offset,
                                        setup.offset, 1, body=body, devices=True,
                                        after=control)
    match = re.search(r"^pnoise_impedance = (\S+)", log, re.MULTILINE)
    if not match:
        raise EstimatorError(f"{name}: no impedance in the log")
    impedance = float(match.group(1))
    if not impedance > 0:
        raise EstimatorError(f"{name}: impedance {impedance} at the offset")

    whole = float(output[0]) ** 2
    quiet = 0.0
    for device in setup.fm_quiet:
        key = device.lower()
        if key not in devices:
            raise EstimatorError(f"{name}: quiet device {device} has no noise contribution "
                                 "in the analysis")
        quiet += devices[key] ** 2
    if not whole - quiet > 0:
        raise EstimatorError(f"{name}: no noise left once the quiet devices are taken out")
    # each device is listed whole and in its parts (thermal, 1overf, ...)
    totals = {device: value for device, value in devices.items()
              if not any(device.startswith(other + "_") for other in devices)}
    largest = sorted(totals.items(), key=lambda item: -item[1])[:3]
    return (whole - quiet, quiet, impedance,
            [(device, value ** 2 / whole) for device, value in largest])


def fm_transfer(setup, term):
    """How every probe follows the term's probe, as complex ratios at the offset and at a
    thousandth of it, at the DC operating point with nothing held."""
    name = f"transfer_fm_{term.name}"
    control = ["op"]
    for label, frequency in (("offset", setup.offset), ("low", setup.offset / 1e3)):
        control.append(f"ac lin 1 {frequency:.6e} {frequency:.6e}")
        for other in setup.fm_terms:
            ratio = f"v({probe(other)})/v({probe(term)})"
            control += [f"let pnoise_re = real({ratio})", f"let pnoise_im = imag({ratio})",
                        f'echo "pnoise_ratio {label} {other.name} $&pnoise_re $&pnoise_im"']
    _, log = run(setup, name, deck(setup, noise_body(setup, f"ipnoise_fm_{term.name}_1"),
                                   control))
    ratios = {}
    for match in re.finditer(r"^pnoise_ratio (\S+) (\S+) (\S+) (\S+)$", log, re.MULTILINE):
        ratios[(match.group(1), match.group(2))] = complex(float(match.group(3)),
                                                           float(match.group(4)))
    if len(ratios) != 2 * len(setup.fm_terms):
        raise EstimatorError(f"{name}: expected {2 * len(setup.fm_terms)} ratios in the log, "
                             f"found {len(ratios)}")
    return {other.name: ratios[("offset", other.name)] - ratios[("low", other.name)]
            for other in setup.fm_terms if other.name != term.name}


def fm_results(setup, steps, center, noises, transfers):
    """The step gives df/dV at DC. Where another probe follows this one differently at the
    offset than at DC (a capacitive path), its slope times the difference is added."""
    slopes = [step_slope(term, index, *steps[index], center)
              for index, term in enumerate(setup.fm_terms)]
    own = {term.name: slope[0] for term, slope in zip(setup.fm_terms, slopes)}
    results = []
    for index, term in enumerate(setup.fm_terms):
        slope, move, impedance, curvature = slopes[index]
        density, quiet, impedance_dc, contributors = noises[index]
        dynamic = sum(own[name] * difference for name, difference in transfers[index].items())
        sensitivity = abs(slope + dynamic)
        # a current-referred term is the noise current at the DC operating point through the
        # impedance of the oscillating circuit
        referred = density * ((impedance / impedance_dc) ** 2 if term.refer == "amps" else 1)
        results.append(FmResult(term, move, slope, dynamic, transfers[index], impedance,
                                impedance_dc, curvature, density, quiet, contributors,
                                sensitivity, referred,
                                fm_phase_noise(sensitivity ** 2 * referred, setup.offset)))
    return results


# whole estimate

def worst_tracking(setup, results):
    """Worst tracking over the results of inject; fails past the limits."""
    worst = Tracking(max(result[1].phase_deg for result in results),
                     max(result[1].amplitude for result in results), setup.measure_cycles)
    if worst.phase_deg > TRACK_PHASE_DEG or worst.amplitude > TRACK_AMPLITUDE:
        raise EstimatorError(
            f"an injected run does not track the saved run before its first pulse over "
            f"{setup.measure_cycles} cycles: phase error {worst.phase_deg:.4f} deg (limit "
            f"{TRACK_PHASE_DEG}), amplitude error {100 * worst.amplitude:.4f}% (limit "
            f"{100 * TRACK_AMPLITUDE:g}%)")
    return worst


def estimate(setup):
    if setup.charge <= 0:
        raise EstimatorError("injected charge must be positive")
    if len(setup.tanks) == 0:
        raise EstimatorError("no tank node pair given")
    names = [term.name for term in setup.fm_terms]
    if len(set(names)) != len(names):
        raise EstimatorError("fm term names repeat")
    for term in setup.fm_terms:
        if not re.fullmatch(r"[a-z][a-z0-9]*", term.name) or not term.nodes or term.current == 0:
            raise EstimatorError(f"fm term {term.name!r}: needs a lower-case name, nodes and a "
                                 "non-zero current")
        if term.refer not in ("volts", "amps"):
            raise EstimatorError(f"fm term {term.name}: refer {term.refer!r}, expected volts "
                                 "or amps")
    if setup.fm_terms and not setup.record_start < setup.fm_stop <= setup.stop:
        raise EstimatorError("fm runs must stop after the record start and no later than the "
                             "saved run")
    Path(setup.workdir).mkdir(parents=True, exist_ok=True)

    # the step runs need nothing from the saved run, so they fill the workers beside it
    pool = ThreadPoolExecutor(max_workers=max(1, setup.jobs))
    try:
        saved_job = pool.submit(transient, setup, "saved", idle_sources(setup), setup.stop,
                                None, True)
        step_jobs = {(term.name, sign): pool.submit(step_run, setup, (term, sign))
                     for term in setup.fm_terms for sign in (1, -1)}
        reference = saved_job.result()
        signal = differential(reference, setup.tanks[0])
        frequency = carrier(reference["time"], signal)
        plan = sequence_plan(setup, reference, frequency)
        amplitudes = [np.max(np.abs(differential(reference, tank))) for tank in setup.tanks]
        inject_jobs = [pool.submit(inject, setup, reference, frequency, item) for item in plan]
        density_jobs = [pool.submit(noise_density, setup, index)
                        for index in range(len(setup.tanks))]
        fm_noise_jobs = [pool.submit(fm_noise, setup, term) for term in setup.fm_terms]
        transfer_jobs = [pool.submit(fm_transfer, setup, term) for term in setup.fm_terms]
        results = [job.result() for job in inject_jobs]
        densities = [job.result() for job in density_jobs]
        steps = [(step_jobs[(term.name, 1)].result(), step_jobs[(term.name, -1)].result())
                 for term in setup.fm_terms]
        fm_noises = [job.result() for job in fm_noise_jobs]
        transfers = [job.result() for job in transfer_jobs]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    rows = [row for result in results for row in result[0]]
    worst = worst_tracking(setup, results)
    isf, tanks = combine_isf(setup, rows, densities, amplitudes)

    fm = []
    if setup.fm_terms:
        center = window_figures(setup, reference, "saved")
        fm = fm_results(setup, steps, center, fm_noises, transfers)
    fm_total = sum(result.phase_noise for result in fm)
    return Estimate(dbc(isf + fm_total), dbc(isf), dbc(fm_total) if fm else -math.inf,
                    frequency, setup.offset, worst, tanks, fm)


# command line

def label(offset):
    return f"l_{offset / 1e6:g}mhz_dbc".replace(".", "p")


def report(result, setup):
    print("pnoise: phase-noise estimate from the impulse sensitivity function (charge injection "
          f"at {setup.phases} phases) and .noise at the balanced operating point, plus the "
          "frequency modulation of the listed nodes")
    print(f"pnoise: no restart: {setup.pulses_per_run} pulses a run, one after another in the "
          "steady state, each judged against a saved run with no injection")
    for tank in result.tanks:
        values = " ".join(f"{value:.4g}" for value in tank.sensitivity)
        print(f"pnoise: tank {tank.tank[0]},{tank.tank[1]}: sensitivity (rad/C) {values}")
        print(f"pnoise: tank {tank.tank[0]},{tank.tank[1]}: rms sensitivity "
              f"{tank.sensitivity_rms:.5g} rad/C, S_i {tank.density:.5g} A^2/Hz at the balanced "
              f"operating point ({tank.balance:.3g} V across the tank), scatter "
              f"{tank.scatter:.3g} rad (estimate)")
    for fm in result.fm:
        term = fm.term
        print(f"pnoise: fm {term.name}: mean of {' '.join(term.nodes)}")
        if term.holds:
            print(f"pnoise: fm {term.name}: holds {term.holds}")
        if term.held:
            print(f"pnoise: fm {term.name}: its .noise holds at AC ground {' '.join(term.held)}")
        print(f"pnoise: fm {term.name}: {term.current:.3g} A into each node moves the mean by "
              f"{fm.step_volts * 1e3:+.3f} mV ({fm.curvature:+.3f} of that off the middle in the "
              f"unstepped run), df/dV {fm.slope / 1e6:+.2f} MHz/V, impedance "
              f"{fm.impedance:.4g} ohm oscillating, {fm.impedance_dc:.4g} ohm at "
              f"{setup.offset / 1e6:g} MHz at the DC operating point")
        follow = ", ".join(f"{name} {value.real:+.3f}{value.imag:+.3f}j"
                           for name, value in fm.transfers.items())
        print(f"pnoise: fm {term.name}: at {setup.offset / 1e6:g} MHz the other probes follow "
              f"by {follow or 'nothing'} more than at DC, which adds "
              f"{fm.dynamic.real / 1e6:+.2f}{fm.dynamic.imag / 1e6:+.2f}j MHz/V, "
              f"{abs(fm.slope + fm.dynamic) / 1e6:.2f} MHz/V in all")
        share = ", ".join(f"{device} {100 * part:.0f}%" for device, part in fm.contributors)
        quiet = (f" after {math.sqrt(fm.quiet) * 1e9:.3g} nV/sqrt(Hz) of "
                 f"{' '.join(setup.fm_quiet)} left out" if setup.fm_quiet else "")
        referred = ("referred to a current into the nodes at the DC operating point, so scaled "
                    "by the impedance ratio" if term.refer == "amps" else "taken as a voltage")
        print(f"pnoise: fm {term.name}: {math.sqrt(fm.density) * 1e9:.4g} nV/sqrt(Hz) at "
              f"{setup.offset / 1e6:g} MHz{quiet}, {referred}; largest: {share}")

    # terms
    offset = f"{setup.offset / 1e6:g} MHz"
    print(f"pnoise: isf term {result.isf_dbc:.2f} dBc/Hz, white noise across the tanks")
    for fm in result.fm:
        referred = " (referred as a current)" if fm.term.refer == "amps" else ""
        print(f"pnoise: fm term {fm.term.name}: {math.sqrt(fm.referred) * 1e9:.4g} nV/sqrt(Hz) "
              f"at {offset}{referred}, {fm.sensitivity / 1e6:.2f} MHz/V, "
              f"{dbc(fm.phase_noise):.2f} dBc/Hz")
    if setup.fm_quiet:
        reason = f", {setup.fm_quiet_reason}" if setup.fm_quiet_reason else ""
        print(f"pnoise: left out of the fm terms: the noise of {' '.join(setup.fm_quiet)}{reason}")

    print(f"isf_dbc = {result.isf_dbc:.2f}")
    for fm in result.fm:
        print(f"fm_{fm.term.name}_nv = {math.sqrt(fm.referred) * 1e9:.4g}")
        print(f"fm_{fm.term.name}_mhz_v = {fm.sensitivity / 1e6:.3f}")
        print(f"fm_{fm.term.name}_dbc = {dbc(fm.phase_noise):.2f}")
    if result.fm:
        print(f"fm_dbc = {result.fm_dbc:.2f}")
    print(f"{label(result.offset)} = {result.phase_noise_dbc:.2f}")
    print(f"carrier_ghz = {result.carrier / 1e9:.6f}")
    print(f"track_phase_deg = {result.tracking.phase_deg:.5f}")
    print(f"track_amplitude_pct = {100 * result.tracking.amplitude:.5f}")
    print(f"pnoise: {label(result.offset)} is an estimate: the isf term from white noise across "
          "the tanks, the fm terms from the listed nodes alone; all densities, and the fm terms' "
          "transfers at the offset, taken at the DC operating point")


def pair(text):
    parts = text.split(",")
    if len(parts) != 2 or not all(parts):
        raise argparse.ArgumentTypeError(f"expected NODE,NODE, got {text!r}")
    return tuple(part.strip().lower() for part in parts)


def fm_term(text):
    fields = text.split(":")
    try:
        if not 3 <= len(fields) <= 5:
            raise ValueError
        name, current, nodes = fields[:3]
        current = float(current)
        refer = fields[3] if len(fields) > 3 else "volts"
        if refer not in ("volts", "amps"):
            raise ValueError
    except ValueError:
        raise argparse.ArgumentTypeError(
            f"expected NAME:AMPS:NODE[,NODE...][:volts|amps[:HELD[,HELD...]]], got {text!r}")
    split = lambda part: [node.strip().lower() for node in part.split(",") if node.strip()]  # noqa: E731
    held = split(fields[4]) if len(fields) > 4 else []
    return FmTerm(name.strip().lower(), split(nodes), current, held=held, refer=refer)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase-noise estimate of an LC oscillator")
    parser.add_argument("circuit", help="deck text: title line and circuit lines")
    parser.add_argument("--include", action="append", default=[],
                        help="file to .include ahead of the circuit (models, netlists)")
    parser.add_argument("--tank", action="append", type=pair, required=True,
                        help="tank node pair NODE,NODE; repeat for each tank")
    parser.add_argument("--step", type=float, required=True, help="time step in s")
    parser.add_argument("--stop", type=float, required=True, help="saved run length in s")
    parser.add_argument("--record-start", type=float, default=0.0)
    parser.add_argument("--charge", type=float, required=True, help="injected charge in C")
    parser.add_argument("--band", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"),
                        help="band in Hz for the noise density average")
    parser.add_argument("--start-ic", action="append", default=[], metavar="NODE=VOLTS",
                        help="initial condition of every run")
    parser.add_argument("--start-uic", action="store_true")
    parser.add_argument("--phases", type=int, default=16)
    parser.add_argument("--offset", type=float, default=1e6)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--spiceinit", help="folder holding the .spiceinit to use")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "pnoise_runs"))
    parser.add_argument("--settle-cycles", type=int, default=5)
    parser.add_argument("--measure-cycles", type=int, default=10)
    parser.add_argument("--pulses-per-run", type=int, default=4)
    parser.add_argument("--fm", action="append", type=fm_term, default=[],
                        metavar="NAME:AMPS:NODE[,NODE...][:volts|amps[:HELD[,HELD...]]]",
                        help="fm term: its nodes are averaged, AMPS is stepped into each, and "
                        "the HELD nodes sit at AC ground in its .noise")
    parser.add_argument("--fm-stop", type=float, default=0.0, help="length of the fm step runs")
    parser.add_argument("--quiet", action="append", default=[], metavar="DEVICE",
                        help="device whose noise is left out of the fm terms")
    parser.add_argument("--quiet-reason", default="", help="why the quiet devices are left out")
    arguments = parser.parse_args(argv)

    try:
        path = Path(arguments.circuit)
        if not path.is_file():
            raise EstimatorError(f"{path}: no such circuit file")
        for include in arguments.include:
            if not Path(include).is_file():
                raise EstimatorError(f"{include}: no such include file")
        start_ic = {}
        for item in arguments.start_ic:
            node, _, value = item.partition("=")
            try:
                start_ic[node.strip().lower()] = float(value)
            except ValueError:
                raise EstimatorError(f"--start-ic {item!r}: expected NODE=VOLTS")
        setup = Setup(
            circuit=path.read_text(), tanks=arguments.tank, step=arguments.step,
            stop=arguments.stop, charge=arguments.charge, noise_band=tuple(arguments.band),
            workdir=Path(arguments.workdir), includes=arguments.include,
            record_start=arguments.record_start, start_ic=start_ic,
            start_uic=arguments.start_uic, phases=arguments.phases, offset=arguments.offset,
            jobs=arguments.jobs, spiceinit=arguments.spiceinit,
            settle_cycles=arguments.settle_cycles, measure_cycles=arguments.measure_cycles,
            pulses_per_run=arguments.pulses_per_run, fm_terms=arguments.fm,
            fm_stop=arguments.fm_stop or arguments.stop, fm_quiet=arguments.quiet,
            fm_quiet_reason=arguments.quiet_reason)
        result = estimate(setup)
    except EstimatorError as error:
        print(f"pnoise: error: {error}", file=sys.stderr)
        return 1
    except (ValueError, IndexError, OSError, np.linalg.LinAlgError) as error:
        print(f"pnoise: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    report(result, setup)
    return 0


if __name__ == "__main__":
    sys.exit(main())
