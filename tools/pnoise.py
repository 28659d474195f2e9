#!/usr/bin/env python3
"""Phase-noise estimate of an LC oscillator from its impulse sensitivity function and .noise.

Method: A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators",
IEEE Journal of Solid-State Circuits, 1998, sections on the impulse sensitivity function and on
phase noise due to white noise sources.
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

# ngspice keeps going after many of these, so the log is read as well as the exit code
LOG_FAILURES = re.compile(
    r"error|aborted|timestep too small|singular matrix|could not find|no such|"
    r"unknown (?:subckt|model|parameter|device)|not found|cannot|can't|fatal|ignored|not a valid",
    re.IGNORECASE)
LOG_BENIGN = re.compile(r"no compatibility mode selected|errorcheck", re.IGNORECASE)


class EstimatorError(Exception):
    pass


@dataclass
class Setup:
    circuit: str
    tanks: list
    inductors: list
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
    track_cycles: int = 20
    settle_cycles: int = 5
    measure_cycles: int = 10
    pulse_fraction: float = 0.02
    restart_mode: str = "uic"
    pulses_per_run: int = 4
    noise_points: int = 13
    ngspice: str = "ngspice"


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
class Estimate:
    phase_noise_dbc: float
    carrier: float
    offset: float
    tracking: Tracking
    tanks: list
    unrestored: list
    restored: int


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


def ic_lines(voltages):
    return [f".ic v({node})={value:.15e}" for node, value in voltages.items()]


def save_line(tanks):
    nodes = sorted({node for tank in tanks for node in tank if node != "0"})
    return "save " + " ".join(f"v({node})" for node in nodes)


def run(setup, name, text, commands=None):
    folder = Path(setup.workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(text)
    spiceinit = spiceinit_file(setup)
    if spiceinit is not None:
        shutil.copy(spiceinit, folder / ".spiceinit")

    # snapshots need stop, snsave and resume, which only the interactive front end obeys
    if commands is None:
        command, script = [setup.ngspice, "-b", "deck.cir"], None
    else:
        command = [setup.ngspice, "-p"]
        script = "\n".join(["set num_threads=1", "set filetype=binary"] + commands + ["quit", ""])
        (folder / "commands.txt").write_text(script)
    try:
        completed = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                   input=script)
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


def tracking(saved_time, saved_signal, restart_time, restart_signal, t_ref, frequency, cycles):
    period = 1 / frequency
    span = cycles * period
    saved_mask = (saved_time >= t_ref) & (saved_time <= t_ref + span + period)
    time_a = saved_time[saved_mask] - t_ref
    signal_a = saved_signal[saved_mask]
    restart_mask = restart_time <= span + period
    time_b = restart_time[restart_mask]
    signal_b = restart_signal[restart_mask]

    edges_a = edges(time_a, signal_a)
    edges_a = edges_a[edges_a <= span]
    edges_b = edges(time_b, signal_b)
    if len(edges_a) < 2 * cycles - 1 or len(edges_b) < 2 * cycles - 1:
        raise EstimatorError(
            f"restart tracking needs {cycles} cycles: saved run has {len(edges_a) / 2:.1f}, "
            f"restart has {len(edges_b) / 2:.1f}")
    _, _, differences = matched_shift(edges_a, edges_b)
    phase = float(np.max(np.abs(differences))) * frequency * 360

    rising_a = crossings(time_a, signal_a)
    rising_a = rising_a[rising_a <= span]
    rising_b = crossings(time_b, signal_b)
    count = min(len(rising_a), len(rising_b)) - 1
    if count < cycles - 2:
        raise EstimatorError("restart tracking: too few whole cycles to compare amplitude")
    amplitude_a = cycle_amplitudes(time_a, signal_a, rising_a[:count + 1])
    amplitude_b = cycle_amplitudes(time_b, signal_b, rising_b[:count + 1])
    amplitude = float(np.max(np.abs(amplitude_b / amplitude_a - 1)))
    return Tracking(phase, amplitude, cycles)


# steps

def settle(setup):
    body = source_lines(setup.tanks, ["0"] * len(setup.tanks))
    body += ic_lines(setup.start_ic)
    uic = " uic" if setup.start_uic else ""
    control = [f"tran {setup.step:.6e} {setup.stop:.6e} {setup.record_start:.6e} "
               f"{setup.step:.6e}{uic}", "write settle.raw"]
    folder, _ = run(setup, "settle", deck(setup, body, control))
    return read_raw(folder / "settle.raw")


def state_at(vectors, index, setup):
    voltages = {}
    unrestored = []
    for name, values in vectors.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match:
            continue
        node = match.group(1)
        if "#" in node:
            unrestored.append(node)
            continue
        voltages[node] = float(values[index])

    currents = {}
    for inductor in setup.inductors:
        key = f"i({inductor.lower()})"
        if key not in vectors:
            raise EstimatorError(f"inductor {inductor}: no current {key} in the saved run")
        currents[inductor.lower()] = float(vectors[key][index])
    for name in vectors:
        match = re.fullmatch(r"i\((l[^)]*)\)", name)
        if match and match.group(1) not in currents:
            print(f"pnoise: warning: inductor {match.group(1)} is not restored", file=sys.stderr)
    return voltages, currents, sorted(unrestored)


def restart(setup, name, state, sources, stop, save_all=False):
    voltages, currents, _ = state
    body = source_lines(setup.tanks, sources) + ic_lines(voltages)
    control = [f"alter @{inductor}[ic]={current:.15e}" for inductor, current in currents.items()]
    if not save_all:
        control.append(save_line(setup.tanks))
    control += [f"tran {setup.step:.6e} {stop:.6e} 0 {setup.step:.6e} uic", "write run.raw"]
    folder, _ = run(setup, name, deck(setup, body, control))
    return read_raw(folder / "run.raw")


def netlist(setup, body, stop):
    circuit = read_circuit(setup.circuit)
    lines = [circuit[0]]
    lines += [f".include {Path(include).resolve()}" for include in setup.includes]
    lines += circuit[1:] + body
    lines += [f".tran {setup.step:.6e} {stop:.6e} {setup.record_start:.6e} {setup.step:.6e}"
              + (" uic" if setup.start_uic else ""), ".end", ""]
    return "\n".join(lines)


def idle_sources(setup):
    return [f"pwl(0 0 {setup.stop:.9e} 0)"] * len(setup.tanks)


def settle_snapshot(setup, snapshot_time):
    body = source_lines(setup.tanks, idle_sources(setup)) + ic_lines(setup.start_ic)
    commands = ["source deck.cir", f"stop when time > {snapshot_time:.9e}", "run",
                "snsave state.snap", "delete all", "resume", "write settle.raw"]
    folder, _ = run(setup, "settle", netlist(setup, body, setup.stop), commands)
    if not (folder / "state.snap").is_file():
        raise EstimatorError("settle: ngspice wrote no snapshot")
    return read_raw(folder / "settle.raw"), folder / "state.snap"


def restart_snapshot(setup, name, snapshot, sources):
    body = source_lines(setup.tanks, sources) + ic_lines(setup.start_ic)
    commands = [f"snload deck.cir {snapshot.resolve()}", "resume", "write run.raw"]
    folder, _ = run(setup, name, netlist(setup, body, setup.stop), commands)
    return read_raw(folder / "run.raw")


def pulse(center, width, charge):
    height = 2 * charge / width
    return (f"pwl(0 0 {center - width / 2:.9e} 0 {center:.9e} {height:.9e} "
            f"{center + width / 2:.9e} 0)")


def noise_density(setup, index):
    tank = setup.tanks[index]
    sources = ["0"] * len(setup.tanks)
    sources[index] = "dc 0 ac 1"
    body = source_lines(setup.tanks, sources)
    low, high = setup.noise_band
    control = [
        "op",
        f"let pnoise_balance = v({tank[0]}) - v({tank[1]})" if tank[1] != "0"
        else f"let pnoise_balance = v({tank[0]})",
        'echo "pnoise_balance = $&pnoise_balance"',
        f"noise v({tank[0]},{tank[1]}) ipnoise{index + 1} lin {setup.noise_points} "
        f"{low:.6e} {high:.6e}",
        "setplot noise1",
        "unset wr_vecnames",
        "unset wr_singlescale",
        "wrdata inoise.txt inoise_spectrum",
    ]
    folder, log = run(setup, f"noise_tank{index + 1}", deck(setup, body, control))
    if re.search(r"transient op", log, re.IGNORECASE):
        raise EstimatorError(
            f"noise_tank{index + 1}: the operating point needed a transient op, so .noise "
            "would not run at the balanced state")
    match = re.search(r"^pnoise_balance = (\S+)", log, re.MULTILINE)
    if not match:
        raise EstimatorError(f"noise_tank{index + 1}: no operating point value in the log")
    balance = float(match.group(1))

    path = folder / "inoise.txt"
    if not path.is_file():
        raise EstimatorError(f"noise_tank{index + 1}: no input noise written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise EstimatorError(f"{path}:{number}: unparsed line: {line.strip()}")
    if len(rows) != setup.noise_points or any(len(row) != 2 for row in rows):
        raise EstimatorError(f"{path}: expected {setup.noise_points} rows of frequency and value")
    spectrum = np.array(rows)[:, 1]
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum <= 0):
        raise EstimatorError(f"{path}: input noise is NaN, zero or negative")
    return float(np.mean(spectrum ** 2)), balance


def parallel(setup, function, items):
    if setup.jobs <= 1:
        return [function(item) for item in items]
    with ThreadPoolExecutor(max_workers=setup.jobs) as pool:
        return list(pool.map(function, items))


def estimate(setup):
    if setup.charge <= 0:
        raise EstimatorError("injected charge must be positive")
    if len(setup.tanks) == 0:
        raise EstimatorError("no tank node pair given")
    Path(setup.workdir).mkdir(parents=True, exist_ok=True)

    if setup.restart_mode == "sequence":
        return estimate_sequence(setup)
    following = max(setup.track_cycles, setup.settle_cycles + setup.measure_cycles + 3) + 2
    snapshot = setup.restart_mode == "snapshot"
    if setup.restart_mode not in ("uic", "snapshot"):
        raise EstimatorError(
            f"restart mode {setup.restart_mode!r}: expected uic, snapshot or sequence")

    # steady state
    if snapshot:
        # the carrier is not known yet, so the band's low edge sets the cycles left after it
        saved, snapshot_file = settle_snapshot(setup, setup.stop - following / setup.noise_band[0])
    else:
        saved = settle(setup)
    saved_time = saved["time"]
    signal = differential(saved, setup.tanks[0])
    frequency = carrier(saved_time, signal)
    period = 1 / frequency
    latest = saved_time[-1] - following * period
    if latest < max(saved_time[0], 0):
        raise EstimatorError(
            f"saved run too short: {following} cycles must follow the reference time")

    if snapshot:
        def restart_run(name, sources, offset):
            vectors = restart_snapshot(setup, name, snapshot_file, sources)
            vectors["time"] = vectors["time"] - offset
            return vectors

        reference = restart_run("restart", idle_sources(setup), 0.0)
        reference_time = reference["time"][0]
        reference["time"] = reference["time"] - reference_time
        if reference_time > latest:
            raise EstimatorError(
                f"snapshot at {reference_time:.4e} s leaves fewer than {following} cycles")
        index = int(np.argmin(np.abs(saved_time - reference_time)))
        state = ({}, {}, [])
    else:
        # restart at a rising crossing, where the inductor current is near its peak, so that a
        # current left out of the restart shows up in the tracking check
        rising = crossings(saved_time, signal)
        rising = rising[rising <= latest]
        if len(rising) == 0:
            raise EstimatorError("no rising crossing before the reference time")
        index = int(np.argmin(np.abs(saved_time - rising[-1])))
        reference_time = saved_time[index]
        state = state_at(saved, index, setup)
        length = (following - 1) * period

        def restart_run(name, sources, offset, save_all=False):
            return restart(setup, name, state, sources, length, save_all)

        reference = restart_run("restart", ["0"] * len(setup.tanks), 0.0, save_all=True)
    amplitudes = [np.max(np.abs(differential(saved, tank)[index:])) for tank in setup.tanks]
    worst = Tracking(0.0, 0.0, setup.track_cycles)
    for tank in setup.tanks:
        result = tracking(saved_time, differential(saved, tank), reference["time"],
                          differential(reference, tank), reference_time, frequency,
                          setup.track_cycles)
        worst = Tracking(max(worst.phase_deg, result.phase_deg),
                         max(worst.amplitude, result.amplitude), setup.track_cycles)
    if worst.phase_deg > TRACK_PHASE_DEG or worst.amplitude > TRACK_AMPLITUDE:
        missing = ""
        if state[2]:
            missing = f"; internal device nodes not restored: {' '.join(state[2])}"
        raise EstimatorError(
            f"restart does not track the saved run over {setup.track_cycles} cycles: "
            f"phase error {worst.phase_deg:.4f} deg (limit {TRACK_PHASE_DEG}), amplitude error "
            f"{100 * worst.amplitude:.4f}% (limit {100 * TRACK_AMPLITUDE:g}%){missing}")

    # injection runs
    jobs = []
    for tank_index, tank in enumerate(setup.tanks):
        signal = differential(reference, tank)
        rising = crossings(reference["time"], signal)
        rising = rising[rising >= period]
        if len(rising) == 0:
            raise EstimatorError(f"tank {tank}: no rising crossing in the restart")
        for phase in range(setup.phases):
            center = rising[0] + phase * period / setup.phases
            jobs.append((tank_index, phase, center))

    width = setup.pulse_fraction * period

    def inject(job):
        tank_index, phase, center = job
        offset = reference_time if snapshot else 0.0
        sources = idle_sources(setup) if snapshot else ["0"] * len(setup.tanks)
        sources[tank_index] = pulse(center + offset, width, setup.charge)
        name = f"inject_tank{tank_index + 1}_phase{phase:02d}"
        vectors = restart_run(name, sources, offset)
        tank = setup.tanks[tank_index]
        start = center + setup.settle_cycles * period
        stop = start + setup.measure_cycles * period
        base = edges(reference["time"], differential(reference, tank))
        shifted = edges(vectors["time"], differential(vectors, tank))
        base = base[(base >= start) & (base <= stop)]
        if len(base) < setup.measure_cycles:
            raise EstimatorError(f"{name}: too few crossings in the measuring window")
        shift, spread, _ = matched_shift(base, shifted)
        # a crossing that comes earlier is a phase advance
        return -2 * math.pi * frequency * shift, 2 * math.pi * frequency * spread

    outcomes = parallel(setup, inject, jobs)
    densities = parallel(setup, lambda index: noise_density(setup, index),
                         range(len(setup.tanks)))
    phases = [job[1] / setup.phases for job in jobs]
    rows = [(job[0], phase, shift, spread)
            for job, phase, (shift, spread) in zip(jobs, phases, outcomes)]
    return combine(setup, rows, densities, amplitudes, frequency, worst, state[2], len(state[0]))


def rms_periodic(phases, values):
    """rms over one period of samples at the given phase fractions (0 to 1), by trapezoids."""
    order = np.argsort(phases)
    phases, values = np.asarray(phases)[order], np.asarray(values)[order]
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1]]))
    # each sample holds half of the gap on either side of it
    weights = (gaps + np.roll(gaps, 1)) / 2
    return float(np.sqrt(np.sum(weights * values ** 2) / np.sum(weights)))


def combine(setup, rows, densities, amplitudes, frequency, worst, unrestored, restored):
    """rows: (tank index, phase fraction, phase shift in rad, scatter in rad) per injection."""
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

    phase_noise = 10 * math.log10(total)
    if not math.isfinite(phase_noise):
        raise EstimatorError("phase noise is not finite")
    return Estimate(phase_noise, frequency, setup.offset, worst, tanks, unrestored, restored)


# sequence mode: no restart. ngspice-45 resumes a snapshot with its devices at 27 C whatever
# the run's temperature, and .ic can't set the kit's internal MOS nodes, so at other
# temperatures the steady state is not restored: the pulses go one after another into one
# long run, and each is judged against a twin run with no injection (the saved run).

def sequence_run(setup, name, sources, stop):
    body = source_lines(setup.tanks, sources) + ic_lines(setup.start_ic)
    uic = " uic" if setup.start_uic else ""
    control = [save_line(setup.tanks),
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


def estimate_sequence(setup):
    reference = sequence_run(setup, "saved", idle_sources(setup), setup.stop)
    signal = differential(reference, setup.tanks[0])
    frequency = carrier(reference["time"], signal)
    period = 1 / frequency
    plan = sequence_plan(setup, reference, frequency)
    width = setup.pulse_fraction * period
    amplitudes = [np.max(np.abs(differential(reference, tank))) for tank in setup.tanks]

    def inject(item):
        tank_index, run_index, pulses = item
        stop = min(setup.stop, pulses[-1][1] + (setup.settle_cycles + setup.measure_cycles + 1)
                   * period)
        # the same idle source as the saved run, so that both take the same steps up to the
        # first pulse
        sources = idle_sources(setup)
        sources[tank_index] = pulse_train(pulses, width, setup.charge, setup.stop)
        name = f"inject_tank{tank_index + 1}_run{run_index + 1:02d}"
        vectors = sequence_run(setup, name, sources, stop)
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
            # the injected run lags the saved one by the earlier shifts, so the pulse's phase
            # is taken against the injected run's own crossing
            last = rising[rising <= center - previous]
            if len(last) == 0:
                raise EstimatorError(f"{name}: no rising crossing before the pulse at "
                                     f"{center:.6g} s")
            fraction = ((center - previous - last[-1]) * frequency) % 1
            # a crossing that comes earlier is a phase advance
            rows.append((tank_index, fraction, -2 * math.pi * frequency * (shift - previous),
                         2 * math.pi * frequency * math.hypot(spread, previous_spread)))
            previous, previous_spread = shift, spread
        return rows, track

    results = parallel(setup, inject, plan)
    densities = parallel(setup, lambda index: noise_density(setup, index),
                         range(len(setup.tanks)))
    rows = [row for result in results for row in result[0]]
    worst = Tracking(max(result[1].phase_deg for result in results),
                     max(result[1].amplitude for result in results), setup.measure_cycles)
    if worst.phase_deg > TRACK_PHASE_DEG or worst.amplitude > TRACK_AMPLITUDE:
        raise EstimatorError(
            f"an injected run does not track the saved run before its first pulse over "
            f"{setup.measure_cycles} cycles: phase error {worst.phase_deg:.4f} deg (limit "
            f"{TRACK_PHASE_DEG}), amplitude error {100 * worst.amplitude:.4f}% (limit "
            f"{100 * TRACK_AMPLITUDE:g}%)")
    return combine(setup, rows, densities, amplitudes, frequency, worst, [], 0)


# command line

def report(result, setup):
    print("pnoise: phase-noise estimate from the impulse sensitivity function (charge injection "
          f"at {setup.phases} phases) and .noise at the balanced operating point")
    if setup.restart_mode == "sequence":
        print(f"pnoise: no restart: {setup.pulses_per_run} pulses a run, one after another in "
              "the steady state, each judged against a saved run with no injection")
    elif setup.restart_mode == "snapshot":
        print("pnoise: restarts resume an ngspice snapshot of the steady state")
    else:
        print(f"pnoise: restarts use uic with {result.restored} node voltages and "
              f"{len(setup.inductors)} inductor currents restored")
    if result.unrestored:
        print(f"pnoise: estimate made with {len(result.unrestored)} internal device nodes that "
              f".ic can't reach: {' '.join(result.unrestored)}")
    for tank in result.tanks:
        values = " ".join(f"{value:.4g}" for value in tank.sensitivity)
        print(f"pnoise: tank {tank.tank[0]},{tank.tank[1]}: sensitivity (rad/C) {values}")
        print(f"pnoise: tank {tank.tank[0]},{tank.tank[1]}: rms sensitivity {tank.sensitivity_rms:.5g} "
              f"rad/C, S_i {tank.density:.5g} A^2/Hz at the balanced operating point "
              f"({tank.balance:.3g} V across the tank), scatter {tank.scatter:.3g} rad (estimate)")
    label = f"l_{result.offset / 1e6:g}mhz_dbc".replace(".", "p")
    print(f"{label} = {result.phase_noise_dbc:.2f}")
    print(f"carrier_ghz = {result.carrier / 1e9:.6f}")
    print(f"track_phase_deg = {result.tracking.phase_deg:.5f}")
    print(f"track_amplitude_pct = {100 * result.tracking.amplitude:.5f}")
    print(f"pnoise: {label} is an estimate: white noise only, S_i taken at the DC operating point")


def pair(text):
    parts = text.split(",")
    if len(parts) != 2 or not all(parts):
        raise argparse.ArgumentTypeError(f"expected NODE,NODE, got {text!r}")
    return tuple(part.strip().lower() for part in parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase-noise estimate of an LC oscillator")
    parser.add_argument("circuit", help="deck text: title line and circuit lines")
    parser.add_argument("--include", action="append", default=[],
                        help="file to .include ahead of the circuit (models, netlists)")
    parser.add_argument("--tank", action="append", type=pair, required=True,
                        help="tank node pair NODE,NODE; repeat for each tank")
    parser.add_argument("--inductor", action="append", default=[],
                        help="inductor instance as ngspice names it, e.g. l.xdut.xl1.l1")
    parser.add_argument("--step", type=float, required=True, help="time step in s")
    parser.add_argument("--stop", type=float, required=True, help="steady-state run length in s")
    parser.add_argument("--record-start", type=float, default=0.0)
    parser.add_argument("--charge", type=float, required=True, help="injected charge in C")
    parser.add_argument("--band", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"),
                        help="band in Hz for the noise density average")
    parser.add_argument("--start-ic", action="append", default=[], metavar="NODE=VOLTS",
                        help="initial condition of the steady-state run")
    parser.add_argument("--start-uic", action="store_true")
    parser.add_argument("--phases", type=int, default=16)
    parser.add_argument("--offset", type=float, default=1e6)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--spiceinit", help="folder holding the .spiceinit to use")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "pnoise_runs"))
    parser.add_argument("--settle-cycles", type=int, default=5)
    parser.add_argument("--measure-cycles", type=int, default=10)
    parser.add_argument("--track-cycles", type=int, default=20)
    parser.add_argument("--restart", choices=("uic", "snapshot", "sequence"), default="uic",
                        help="restore by .ic and inductor ic= with uic, or by snsave and snload; "
                        "sequence: no restart, pulses one after another in one long run")
    parser.add_argument("--pulses-per-run", type=int, default=4)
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
            circuit=path.read_text(), tanks=arguments.tank, inductors=arguments.inductor,
            step=arguments.step, stop=arguments.stop, charge=arguments.charge,
            noise_band=tuple(arguments.band), workdir=Path(arguments.workdir),
            includes=arguments.include, record_start=arguments.record_start, start_ic=start_ic,
            start_uic=arguments.start_uic, phases=arguments.phases, offset=arguments.offset,
            jobs=arguments.jobs, spiceinit=arguments.spiceinit,
            track_cycles=arguments.track_cycles, settle_cycles=arguments.settle_cycles,
            measure_cycles=arguments.measure_cycles, restart_mode=arguments.restart,
            pulses_per_run=arguments.pulses_per_run)
        result = estimate(setup)
    except EstimatorError as error:
        print(f"pnoise: error: {error}", file=sys.stderr)
        return 1
    except (ValueError, IndexError, OSError) as error:
        print(f"pnoise: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    report(result, setup)
    return 0


if __name__ == "__main__":
    sys.exit(main())
