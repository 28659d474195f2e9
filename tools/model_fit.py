#!/usr/bin/env python3

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ICUR_TABLE = ROOT / "benches" / "icur_table.csv"
GATE_PRESET = ROOT / "benches" / "gate_preset.spice"
KICK = ROOT / "benches" / "kick.spice"
DIVIDER_LOAD = ROOT / "benches" / "loads" / "div2_load.spice"

# the four extremes, then the production-test condition
CONDITIONS = [(0.0, 1.08), (0.0, 1.32), (105.0, 1.08), (105.0, 1.32), (27.0, 1.2)]
VTUNE_GRID = [round(0.1 * index, 1) for index in range(13)]
BAND_CODES = (0, 1, 2, 4, 8)
PARK_VTUNE = 0.6
UNITS = 8

# core runs: kit mim per tank node, icur code and the frequency the kick starts at
CORE_RUNS = (("small", 23e-6, 1, 2.8e9), ("large", 41e-6, 4, 2.0e9))
AMPLITUDE_RUN = "small"
CORE_STEP = 5e-12
KICK_TIME = 2e-9
KICK_CURRENT = 2e-3
CORE_SETTLE = 5e-9
WINDOW_CYCLES = 10
SETTLE_LIMIT = 5e-4

# driven block benches
DRIVE_FREQUENCY = 2.45e9
DRIVE_STEP = 10e-12
DRIVE_CYCLES = 8
PRESET_ON = 0.5e-9
PRESET_OFF = 5e-9
PRESET_SCALE = 3
HOLD_STOP = 16e-9
BLOCK_STOP = 8e-9
BLOCK_LIMIT = 1e-3

LOG_FAILURES = re.compile(
    r"error|aborted|timestep too small|singular matrix|could not find|no such|"
    r"unknown (?:subckt|model|parameter|device)|not found|cannot|can't|fatal|ignored|"
    r"not a valid|\bnan\b", re.IGNORECASE)
LOG_BENIGN = re.compile(r"no compatibility mode selected|errorcheck", re.IGNORECASE)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ModelFitError(Exception):
    pass


@dataclass
class Condition:
    temperature: float
    vdd: float

    @property
    def name(self):
        return f"t{self.temperature:g}_v{self.vdd:g}".replace(".", "p").replace("-", "m")


@dataclass
class ConditionFit:
    condition: Condition
    capacitance_fixed: float
    capacitance_band_off: float
    capacitance_band_bit: list
    capacitance_unit_on: list
    capacitance_unit_park: float
    offset: float
    amplitude: float
    amplitude_units: int
    amplitude_frequency: float
    details: dict = field(default_factory=dict)
    cpu: float = 0.0


# inputs

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ModelFitError(f"not a number: {text}")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2)] if match.group(2) else value


def read_inductance(netlist_text):
    blocks = re.findall(r"^\s*\.subckt\s+ind_q10\b(.*?)^\s*\.ends\b", netlist_text,
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)
    values = [value for block in blocks
              for value in re.findall(r"\bldiff\s*=\s*([^\s{}]+)", block, re.IGNORECASE)]
    if len(values) != 1:
        raise ModelFitError(f"ldiff of ind_q10 found {len(values)} times in the netlist, "
                            "expected exactly once")
    return spice_number(values[0])


def read_icur_table(path=ICUR_TABLE):
    lines = [(number, line.strip()) for number, line in
             enumerate(Path(path).read_text().splitlines(), 1) if line.strip()]
    if not lines or lines[0][1].replace(" ", "") != "band,icur":
        raise ModelFitError(f"{path}: expected the header line band,icur")
    codes = {}
    for number, line in lines[1:]:
        fields = [item.strip() for item in line.split(",")]
        if len(fields) != 2 or not all(item.isdigit() for item in fields):
            raise ModelFitError(f"{path}:{number}: unparsed line: {line}")
        band, code = (int(item) for item in fields)
        if band > 15 or code > 7 or band in codes:
            raise ModelFitError(f"{path}:{number}: unparsed line: {line}")
        codes[band] = code
    if sorted(codes) != list(range(16)):
        raise ModelFitError(f"{path}: every band 0 to 15 needs exactly one line")
    return [codes[band] for band in range(16)]


def condition_header(text, temperature, vdd):
    lines = text.splitlines()
    temps = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.I)]
    vdds = [index for index, line in enumerate(lines)
            if re.match(r"\s*\.param\b.*\bvdd\s*=", line, re.I)]
    if len(temps) != 1:
        raise ModelFitError(f"header has {len(temps)} .temp lines, expected exactly one")
    if len(vdds) != 1:
        raise ModelFitError(f"header has {len(vdds)} .param vdd lines, expected exactly one")
    lines[temps[0]] = f".temp {temperature:g}"
    lines[vdds[0]] = re.sub(r"\bvdd\s*=\s*[^\s]+", f"vdd={vdd:g}", lines[vdds[0]],
                            flags=re.I)
    return "\n".join(lines) + "\n"


def spiceinit_lines():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelFitError("PDK_ROOT is not set")
    osdi = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    modules = sorted(osdi.glob("*.osdi"))
    if not modules:
        raise ModelFitError(f"{osdi}: no compiled models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {module}" for module in modules]
    return "\n".join(lines) + "\n"


# measurements

def read_columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise ModelFitError(f"{path}: no data written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != count + 1:
        raise ModelFitError(f"{path}: expected {count} signals, read shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ModelFitError(f"{path}: NaN or infinite value in data")
    return data[:, 0], [data[:, column] for column in range(1, count + 1)]


def window(time, signal, start, stop):
    inner = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inner], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inner],
                             [np.interp(stop, time, signal)]))
    return times, values


def fundamental(time, signal, frequency, start, stop):
    times, values = window(time, signal, start, stop)
    omega = 2 * math.pi * frequency
    span = stop - start
    real = 2 / span * np.trapezoid(values * np.cos(omega * times), times)
    imaginary = -2 / span * np.trapezoid(values * np.sin(omega * times), times)
    return complex(real, imaginary)


def trap_factor(frequency, step):
    # a fixed trapezoidal step reads a capacitor's current high by tan(x)/x at the fundamental
    if not step:
        return 1.0
    half = math.pi * frequency * step
    return math.tan(half) / half


def capacitance(time, voltage, current, frequency, cycles, stop=None, step=None):
    """Capacitance from the fundamentals of the voltage and the current into it over the last
    cycles before stop."""
    stop = time[-1] if stop is None else stop
    start = stop - cycles / frequency
    if start < time[0]:
        raise ModelFitError("record shorter than the measuring window")
    admittance = (fundamental(time, current, frequency, start, stop)
                  / fundamental(time, voltage, frequency, start, stop))
    value = admittance.imag / (2 * math.pi * frequency) / trap_factor(frequency, step)
    if not math.isfinite(value):
        raise ModelFitError("capacitance is not finite")
    return value


def rising_crossings(time, signal):
    before, after = signal[:-1], signal[1:]
    index = np.nonzero((before < 0) & (after >= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def oscillation(time, signal_i, signal_q, cycles=WINDOW_CYCLES):
    edges = rising_crossings(time, signal_i)
    if len(edges) < 2 * cycles + 2:
        raise ModelFitError(f"only {len(edges)} cycles recorded")
    last = cycles / (edges[-1] - edges[-1 - cycles])
    previous = cycles / (edges[-1 - cycles] - edges[-1 - 2 * cycles])
    start, stop = edges[-1 - cycles], edges[-1]
    inside = (time >= start) & (time <= stop)
    amplitude = (signal_i[inside].max() - signal_i[inside].min()) / 2
    edges_q = rising_crossings(time, signal_q)
    later = edges_q[edges_q > edges[-2]]
    if not len(later):
        raise ModelFitError("no q edge after the last i edge")
    lead = (later[0] - edges[-2]) * last * 360
    return last, previous, amplitude, lead


def solve_core(frequencies, capacitances, inductance):
    """Core capacitance and offset from 1/f^2 = (2 pi)^2 L (C_core + C) / offset^2 at two
    tank capacitances."""
    (f1, f2), (c1, c2) = frequencies, capacitances
    slope = (f2 ** -2 - f1 ** -2) / (c2 - c1)
    if not slope > 0:
        raise ModelFitError(f"frequency does not fall with capacitance: {f1:.6g}, {f2:.6g} Hz")
    intercept = f1 ** -2 - slope * c1
    return intercept / slope, 2 * math.pi * math.sqrt(inductance / slope)


def model_frequency(fit, inductance, band, var, vtune):
    n = 1 + (var & 1) + 2 * ((var >> 1) & 1) + 4 * ((var >> 2) & 1)
    unit_on = float(np.interp(vtune, VTUNE_GRID, fit.capacitance_unit_on))
    total = (fit.capacitance_fixed + fit.capacitance_band_off
             + sum(((band >> bit) & 1) * fit.capacitance_band_bit[bit] for bit in range(4))
             + n * unit_on + (UNITS - n) * fit.capacitance_unit_park)
    return fit.offset / (2 * math.pi * math.sqrt(inductance * total))


# output

def write_parameters(path, corner, inductance, icur_table, fits):
    lines = ["# qvco model parameters, written by tools/model_fit.py",
             "# SI units, one set a condition, the model interpolates between them",
             f"corner {corner}",
             f"inductance_h {inductance:.9g}",
             "vtune_grid_v " + " ".join(f"{value:.1f}" for value in VTUNE_GRID),
             "icur_table " + " ".join(str(code) for code in icur_table)]
    for fit in fits:
        lines += [f"set {fit.condition.temperature:g} {fit.condition.vdd:g}",
                  f"capacitance_fixed_f {fit.capacitance_fixed:.9g}",
                  f"capacitance_band_off_f {fit.capacitance_band_off:.9g}",
                  "capacitance_band_bit_f " + " ".join(f"{value:.9g}"
                                                       for value in fit.capacitance_band_bit),
                  "capacitance_unit_on_f " + " ".join(f"{value:.9g}"
                                                      for value in fit.capacitance_unit_on),
                  f"capacitance_unit_park_f {fit.capacitance_unit_park:.9g}",
                  f"offset {fit.offset:.9g}",
                  f"amplitude_v {fit.amplitude:.9g} {fit.amplitude_units} "
                  f"{fit.amplitude_frequency:.9g}",
                  "end"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    result = {"sets": []}
    current = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key, values = fields[0], fields[1:]
        if key == "corner":
            result["corner"] = values[0]
        elif key == "set":
            current = {"temperature": float(values[0]), "vdd": float(values[1])}
        elif key == "end":
            result["sets"].append(current)
            current = None
        elif key == "icur_table":
            result[key] = [int(value) for value in values]
        elif current is None:
            numbers = [float(value) for value in values]
            result[key] = numbers if len(numbers) > 1 else numbers[0]
        else:
            numbers = [float(value) for value in values]
            current[key] = numbers if len(numbers) > 1 else numbers[0]
    return result


# decks

def kick_lines(frequency):
    text = KICK.read_text().replace("xdut.", "")
    return [f".param finj={frequency:.6g} ainj={KICK_CURRENT:g} tkick={KICK_TIME:g} iq_sign=1",
            text]


def core_deck(header, netlist, mim, icur, frequency):
    bits = [(icur >> bit) & 1 for bit in range(3)]
    stop = KICK_TIME + 1e-9 + CORE_SETTLE + (2 * WINDOW_CYCLES + 2) / frequency
    lines = [f"core with lumped tanks, icur {icur}, {mim * 1e6:g} um mim a node",
             f".include {header}", f".include {netlist}",
             ".option method=trap reltol=1e-4",
             "vsup vdd 0 {vdd}",
             "xdut ip0 in0 qp0 qn0 vbp vmir c0 c1 c2 vdd 0 qvco_core",
             "",
             "* mirror unit as a diode, fed 16 x iref like the bias block's sink",
             "rdiode vmir vbp 100",
             "isink vmir 0 {16*50u*iref_scale}",
             "cbp vbp 0 2p",
             ""]
    for bit, value in enumerate(bits):
        lines += [f"vc{bit} c{bit}s 0 {{{value}*vdd}}", f"rc{bit} c{bit}s c{bit} 1k"]
    lines += ["",
              "* tanks",
              "xli ip0 in0 ind_q10",
              f"xcip ip0 0 cap_cmim w={mim:g} l={mim:g}",
              f"xcin in0 0 cap_cmim w={mim:g} l={mim:g}",
              "xlq qp0 qn0 ind_q10",
              f"xcqp qp0 0 cap_cmim w={mim:g} l={mim:g}",
              f"xcqn qn0 0 cap_cmim w={mim:g} l={mim:g}",
              ""]
    lines += kick_lines(frequency)
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save v(ip0) v(in0) v(qp0) v(qn0)",
              f"tran {CORE_STEP:g} {stop:.6g} 0 {CORE_STEP:g}",
              "wrdata core.txt v(ip0)-v(in0) v(qp0)-v(qn0) (v(ip0)+v(in0))/2",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drive_lines(name, cm, amplitude):
    return [f"v{name}p {name}sp 0 dc {cm:.6g} sin({cm:.6g} {amplitude / 2:.6g} "
            f"{DRIVE_FREQUENCY:g})",
            f"v{name}n {name}sn 0 dc {cm:.6g} sin({cm:.6g} {-amplitude / 2:.6g} "
            f"{DRIVE_FREQUENCY:g})",
            f"r{name}p {name}sp {name}p 1",
            f"r{name}n {name}sn {name}n 1"]


def drive_vectors(name):
    return (f"v({name}p)-v({name}n) (i(v{name}n)-i(v{name}p))/2")


def sweep_control(points, stop):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for label, values, vectors, saves in points:
        for key, value in values.items():
            lines.append(f"alterparam {key}={value:g}")
        lines += ["reset", f"save {saves}",
                  f"tran {DRIVE_STEP:g} {stop:.6g} 0 {DRIVE_STEP:g}",
                  f"wrdata {label}.txt {vectors}", "destroy all"]
    return lines + [".endc", ".end"]


def gate_hold_lines(bank):
    text = GATE_PRESET.read_text()
    subckt = text[text.index(".subckt gate_hold"):text.index(".ends gate_hold")]
    lines = [f".param tpreset_on={PRESET_ON:g} tpreset_off={PRESET_OFF:g} "
             f"preset_scale={PRESET_SCALE:g} preset_offset=0",
             "vpreset preset 0 pwl(0 0 {tpreset_on} 0 {tpreset_on+1n} {preset_scale} "
             "{tpreset_off} {preset_scale} {tpreset_off+2n} 0)",
             subckt + ".ends gate_hold"]
    for unit in ("xuf", "xu0", "xu1a", "xu1b", "xu2a", "xu2b", "xu2c", "xu2d"):
        for side in ("gp", "gn"):
            lines.append(f"xhold_{unit}_{side} {bank}.{unit}.{side} line preset gate_hold")
    return lines


def varbank_deck(header, netlist, cm, amplitude, points):
    lines = ["varactor bank driven at the tank amplitude, gates preset to their line",
             f".include {header}", f".include {netlist}",
             ".option method=trap reltol=1e-4",
             ".param vtune=0.6 code=7",
             ".param bit0={code-2*floor(code/2)}",
             ".param bit1={floor(code/2)-2*floor(code/4)}",
             ".param bit2={floor(code/4)}",
             "vsup vdd 0 {vdd}",
             "",
             "* iref line as the bias block holds it",
             "xrefsw refsw 0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1",
             "xref refd iref refsw vdd sg13_lv_pmos w=16u l=1u ng=4",
             "xrefres refd iref 0 rppd w=1u l=7.5u",
             "iiref iref 0 {50u*iref_scale}",
             ""]
    lines += drive_lines("t", cm, amplitude)
    lines += ["vtune vtune 0 {vtune}",
              "vv0 v0 0 {vdd*bit0}",
              "vv1 v1 0 {vdd*bit1}",
              "vv2 v2 0 {vdd*bit2}",
              "xbank tp tn vtune v0 v1 v2 iref line vdd 0 varbank",
              "xwline line 0 cparasitic c=20f",
              ""]
    lines += gate_hold_lines("xbank")
    sweep = [(label, values, drive_vectors("t"), "v(tp) v(tn) i(vtp) i(vtn)")
             for label, values in points]
    lines += sweep_control(sweep, HOLD_STOP)
    return "\n".join(lines) + "\n"


def capbank_deck(header, netlist, cm, amplitude):
    lines = ["band bank driven at the tank amplitude, a fresh operating point a code",
             f".include {header}", f".include {netlist}",
             ".option method=trap reltol=1e-4",
             ".param code=0",
             ".param bit0={code-2*floor(code/2)}",
             ".param bit1={floor(code/2)-2*floor(code/4)}",
             ".param bit2={floor(code/4)-2*floor(code/8)}",
             ".param bit3={floor(code/8)}",
             "vsup vdd 0 {vdd}"]
    lines += drive_lines("t", cm, amplitude)
    for bit in range(4):
        lines += [f"vb{bit} s{bit} 0 {{vdd*bit{bit}}}", f"rb{bit} s{bit} b{bit} 1k"]
    lines += ["xbank tp tn b0 b1 b2 b3 vdd 0 capbank", ""]
    sweep = [(f"band{code:02d}", {"code": code}, drive_vectors("t"), "v(tp) v(tn) i(vtp) i(vtn)")
             for code in BAND_CODES]
    lines += sweep_control(sweep, BLOCK_STOP)
    return "\n".join(lines) + "\n"


def fixed_deck(header, netlist, cm, amplitude):
    lines = ["buffer input, tank wire loads and the core benches' mims, driven alike",
             f".include {header}", f".include {netlist}",
             f".include {DIVIDER_LOAD}",
             ".option method=trap reltol=1e-4",
             "vsup vdd 0 {vdd}",
             "vload vddl 0 {vdd}",
             "",
             "* buffer, tail reference from the bias block's vbn diode, outputs as in the macro",
             "ivbn vdd vbn {50u*iref_scale}",
             "xvbn vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1"]
    lines += drive_lines("b", cm, amplitude)
    lines += ["xbuf bp bn op on vbn vdd 0 cmlbuf",
              "xwop op 0 cparasitic c=15f",
              "xwon on 0 cparasitic c=15f",
              "xload op on vddl 0 div2_load",
              "ikload xload.sq xload.sqn pulse(0 100u 0.1n 20p 20p 100p 1)",
              "",
              "* tank node wire loads as the macro places them"]
    lines += drive_lines("w", cm, amplitude)
    lines += ["xwip wp 0 cparasitic c=25f",
              "xwin wn 0 cparasitic c=25f",
              "xwi wp wn cparasitic c=5f",
              ""]
    for name, mim, _, _ in CORE_RUNS:
        tag = "m" + name[0]
        lines += [f"* core bench mim, {name} tank"]
        lines += drive_lines(tag, cm, amplitude)
        lines += [f"x{tag}p {tag}p 0 cap_cmim w={mim:g} l={mim:g}",
                  f"x{tag}n {tag}n 0 cap_cmim w={mim:g} l={mim:g}", ""]
    tags = ["b", "w"] + ["m" + name[0] for name, _, _, _ in CORE_RUNS]
    vectors = " ".join(drive_vectors(tag) for tag in tags)
    saves = " ".join(f"v({tag}p) v({tag}n) i(v{tag}p) i(v{tag}n)" for tag in tags)
    lines += sweep_control([("fixed", {}, vectors, saves)], BLOCK_STOP)
    return "\n".join(lines) + "\n"


# runs

def run_deck(folder, text, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit)
    with open(folder / "run.log", "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.cir"], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise ModelFitError("ngspice not found")
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "run.log").read_text(errors="replace")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for index, line in enumerate(lines):
        # a singular operating point that gmin stepping then solved is a warning, not a failure
        if ("singular matrix" in line
                and any("gmin stepping completed" in later for later in lines[index + 1:index + 3])):
            continue
        if LOG_FAILURES.search(line) and not LOG_BENIGN.search(line):
            raise ModelFitError(f"{folder}: ngspice reported: " + " / ".join(lines[index:index + 3]))
    if process.returncode != 0:
        raise ModelFitError(f"{folder}: ngspice exited with {process.returncode}")
    return cpu


def block_capacitance(path, pairs=1):
    """Capacitance over the last DRIVE_CYCLES of every drive pair, and how far the two halves
    of that window differ."""
    time, signals = read_columns(path, 2 * pairs)
    half = DRIVE_CYCLES / 2 / DRIVE_FREQUENCY
    values, changes = [], []
    for index in range(pairs):
        voltage, current = signals[2 * index], signals[2 * index + 1]
        value = capacitance(time, voltage, current, DRIVE_FREQUENCY, DRIVE_CYCLES,
                            step=DRIVE_STEP)
        first, second = (capacitance(time, voltage, current, DRIVE_FREQUENCY, DRIVE_CYCLES / 2,
                                     stop=time[-1] - shift, step=DRIVE_STEP)
                         for shift in (half, 0.0))
        values.append(value)
        changes.append(abs(second / first - 1))
    return values, changes


class Fitter:
    def __init__(self, header, netlist, corner, workdir, jobs=3):
        self.header_text = Path(header).read_text()
        self.netlist = Path(netlist).resolve()
        self.corner = corner
        self.workdir = Path(workdir).resolve()
        self.jobs = max(1, int(jobs))
        self.inductance = read_inductance(self.netlist.read_text())
        self.icur_table = read_icur_table()
        self.spiceinit = spiceinit_lines()
        self.pool = ThreadPoolExecutor(max_workers=self.jobs)

    def parallel(self, tasks):
        futures = [self.pool.submit(task) for task in tasks]
        return [future.result() for future in futures]

    def prepare(self, condition):
        folder = self.workdir / condition.name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(condition_header(self.header_text, condition.temperature,
                                           condition.vdd))
        return folder, header

    def core(self, condition):
        folder, header = self.prepare(condition)

        def one(run):
            name, mim, icur, frequency = run
            place = folder / f"core_{name}"
            cpu = run_deck(place, core_deck(header, self.netlist, mim, icur, frequency),
                           self.spiceinit)
            time, (signal_i, signal_q, common) = read_columns(place / "core.txt", 3)
            last, previous, amplitude, lead = oscillation(time, signal_i, signal_q)
            settle = abs(last / previous - 1)
            if settle > SETTLE_LIMIT:
                raise ModelFitError(f"{place}: frequency moved {settle * 100:.3f} % between "
                                    f"windows, over {SETTLE_LIMIT * 100:g} %")
            if not 60 < lead < 120:
                raise ModelFitError(f"{place}: I leads Q by {lead:.1f} deg, wrong mode")
            inside = time >= time[-1] - WINDOW_CYCLES / last
            return {"frequency": last, "settle": settle, "amplitude": amplitude, "lead": lead,
                    "cm": float(np.mean(common[inside])), "icur": icur, "cpu": cpu}

        return self.parallel([lambda run=run: one(run) for run in CORE_RUNS])

    def blocks(self, condition, cm, amplitude):
        folder, header = self.prepare(condition)
        points = [(f"var7_v{vtune:.1f}", {"code": 7, "vtune": vtune}) for vtune in VTUNE_GRID]
        points.append((f"var0_v{PARK_VTUNE:.1f}", {"code": 0, "vtune": PARK_VTUNE}))
        halves = [points[0::2], points[1::2]]
        decks = [(folder / f"varbank_{index}", varbank_deck(header, self.netlist, cm,
                                                            amplitude, half))
                 for index, half in enumerate(halves)]
        decks.append((folder / "capbank", capbank_deck(header, self.netlist, cm, amplitude)))
        decks.append((folder / "fixed", fixed_deck(header, self.netlist, cm, amplitude)))
        cpus = self.parallel([lambda place=place, text=text: run_deck(place, text,
                                                                        self.spiceinit)
                              for place, text in decks])

        readings, worst = {}, 0.0
        for index, half in enumerate(halves):
            for label, _ in half:
                values, changes = block_capacitance(folder / f"varbank_{index}" / f"{label}.txt")
                readings[label] = values[0]
                worst = max(worst, *changes)
        for code in BAND_CODES:
            values, changes = block_capacitance(folder / "capbank" / f"band{code:02d}.txt")
            readings[f"band{code:02d}"] = values[0]
            worst = max(worst, *changes)
        values, changes = block_capacitance(folder / "fixed" / "fixed.txt", pairs=4)
        for key, value in zip(["buffer", "wire"] + [f"mim_{name}" for name, *_ in CORE_RUNS],
                              values):
            readings[key] = value
        worst = max(worst, *changes)
        if worst > BLOCK_LIMIT:
            raise ModelFitError(f"{folder}: a block capacitance moved {worst * 100:.3f} % "
                                f"between windows, over {BLOCK_LIMIT * 100:g} %")
        return readings, worst, sum(cpus)

    def condition(self, condition):
        start = time.time()
        runs = self.core(condition)
        cm = float(np.mean([run["cm"] for run in runs]))
        drive = float(np.mean([run["amplitude"] for run in runs]))
        readings, worst, block_cpu = self.blocks(condition, cm, drive)

        mims = [readings[f"mim_{name}"] for name, *_ in CORE_RUNS]
        core_capacitance, offset = solve_core([run["frequency"] for run in runs], mims,
                                              self.inductance)
        unit_on = [readings[f"var7_v{vtune:.1f}"] / UNITS for vtune in VTUNE_GRID]
        on_park = unit_on[VTUNE_GRID.index(PARK_VTUNE)]
        unit_park = (readings[f"var0_v{PARK_VTUNE:.1f}"] - on_park) / (UNITS - 1)
        band_off = readings["band00"]
        band_bits = [readings[f"band{1 << bit:02d}"] - band_off for bit in range(4)]
        reference = runs[[name for name, *_ in CORE_RUNS].index(AMPLITUDE_RUN)]
        fit = ConditionFit(condition=condition,
                           capacitance_fixed=core_capacitance + readings["buffer"]
                           + readings["wire"],
                           capacitance_band_off=band_off, capacitance_band_bit=band_bits,
                           capacitance_unit_on=unit_on, capacitance_unit_park=unit_park,
                           offset=offset, amplitude=reference["amplitude"],
                           amplitude_units=5 + reference["icur"],
                           amplitude_frequency=reference["frequency"],
                           cpu=sum(run["cpu"] for run in runs) + block_cpu)
        fit.details = {"core": core_capacitance, "buffer": readings["buffer"],
                       "wire": readings["wire"], "mims": mims, "runs": runs, "cm": cm,
                       "drive": drive, "block_change": worst, "wall": time.time() - start}
        values = [fit.capacitance_fixed, fit.capacitance_band_off, *fit.capacitance_band_bit,
                  *fit.capacitance_unit_on, fit.capacitance_unit_park, fit.offset, fit.amplitude]
        if not all(math.isfinite(value) for value in values):
            raise ModelFitError(f"{condition.name}: a fitted value is not finite")
        return fit


def log_line(fit):
    details = fit.details
    runs = " ".join(f"f_{name}={run['frequency'] / 1e9:.5f}GHz(settle {run['settle'] * 100:.4f}%, "
                    f"amp {run['amplitude']:.4f}V, lead {run['lead']:.2f}deg)"
                    for (name, *_), run in zip(CORE_RUNS, details["runs"]))
    on = " ".join(f"{value * 1e15:.3f}" for value in fit.capacitance_unit_on)
    bits = " ".join(f"{value * 1e15:.3f}" for value in fit.capacitance_band_bit)
    mims = " ".join(f"{value * 1e15:.3f}" for value in details["mims"])
    return (f"{fit.condition.temperature:g} C {fit.condition.vdd:g} V: {runs}; "
            f"mim {mims} fF; core {details['core'] * 1e15:.3f} fF, buffer "
            f"{details['buffer'] * 1e15:.3f} fF, wire {details['wire'] * 1e15:.3f} fF, "
            f"fixed {fit.capacitance_fixed * 1e15:.3f} fF, offset {fit.offset:.6f}; "
            f"band off {fit.capacitance_band_off * 1e15:.3f} fF, bits {bits} fF; "
            f"unit on {on} fF; park {fit.capacitance_unit_park * 1e15:.3f} fF; "
            f"amplitude {fit.amplitude:.4f} V at {fit.amplitude_units} units, "
            f"{fit.amplitude_frequency / 1e9:.5f} GHz; drive {details['drive']:.4f} V diff at "
            f"{details['cm']:.3f} V cm; block change {details['block_change'] * 100:.4f}%; "
            f"ngspice cpu {fit.cpu:.1f} s")


def fit_corner(header, netlist, corner, workdir, jobs=3, out=None):
    fitter = Fitter(header, netlist, corner, workdir, jobs)
    conditions = [Condition(temperature, vdd) for temperature, vdd in CONDITIONS]
    try:
        # conditions run side by side, each keeping its own runs in the shared pool
        with ThreadPoolExecutor(max_workers=len(conditions)) as outer:
            fits = list(outer.map(fitter.condition, conditions))
    finally:
        fitter.pool.shutdown(wait=True, cancel_futures=True)
    for fit in fits:
        print(log_line(fit), flush=True)
    total = sum(fit.cpu for fit in fits)
    print(f"ngspice cpu for corner {corner}: {total:.1f} s", flush=True)
    path = Path(out) if out else fitter.workdir / "params.txt"
    write_parameters(path, corner, fitter.inductance, fitter.icur_table, fits)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the qvco real-number model at one corner")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)
    try:
        path = fit_corner(arguments.header, arguments.netlist, arguments.corner,
                          arguments.workdir, arguments.jobs, arguments.out)
    except (ModelFitError, OSError, ValueError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
