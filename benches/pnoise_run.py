#!/usr/bin/env python3

import argparse
import os
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT / "tools"))
import pnoise  # noqa: E402

TARGET = 2.45e9
TARGET_TOLERANCE = 0.01

# starting band of the search at var 4
BAND_HINT = {"slow": 6}
BAND_STEP = 35e6
SEARCH_VTUNE = (0.3, 0.9)
SEARCH_STOP = 18e-9
SEARCH_ROUNDS = 3
SEARCH_FITS = 3
SEARCH_TOLERANCE = 0.0025

ICUR_TABLE = ROOT / "benches" / "icur_table.csv"

TANKS = [("xdut.ip0", "xdut.in0"), ("xdut.qp0", "xdut.qn0")]
INPUTS = {"qvco": ROOT / "circuit" / "qvco.spice",
          "load": ROOT / "benches" / "loads" / "div2_load.spice",
          "fixture": ROOT / "benches" / "fixture.spice",
          "kick": ROOT / "benches" / "kick.spice"}

# sequential injection: one saved run with no injection, then for each tank runs of
# PULSES_PER_RUN pulses one after another, each pulse SETTLE + MEASURE + 1 cycles after the last;
# STOP holds the first pulse (after RECORD_START and a window of MEASURE cycles) and four more spacings
# trapezoidal steps of 8 ps: the same frequency error as gear steps of 4 ps (about 0.13 %), half the
# wall time (893 s against 1815 s) and the estimate within 0.01 dB of them at slow, 105 C
STEP = 8e-12
STOP = 44e-9
RECORD_START = 10e-9
PULSES_PER_RUN = 4
CHARGE = 10e-15
NOISE_BAND = (2.40e9, 2.50e9)
SETTLE_CYCLES = 8
MEASURE_CYCLES = 8
# three, so that the bench with its own workers is at most three ngspice runs at once
JOBS = 3

# fm terms: name, nodes averaged by the term's probe, current stepped into each node, what the
# term holds, nodes held at AC ground in its .noise, and how its noise is referred. The active
# varactors at VAR 4 are the fixed unit and the four var2 units.
FM_STOP = 20e-9
ACTIVE_UNITS = ("xuf", "xu2a", "xu2b", "xu2c", "xu2d")
BANKS = ("xvari", "xvarq")
GATES = [f"xdut.{bank}.{unit}.{side}" for bank in BANKS for unit in ACTIVE_UNITS
         for side in ("gp", "gn")]
CONTROLS = [f"xdut.{bank}.c2" for bank in BANKS]
TOPS = ["xdut.xcore.vtopi", "xdut.xcore.vtopq"]
TANK_NODES = [node for tank in TANKS for node in tank]

# Figures below are from runs at slow, 105 C, BAND 6, VTUNE 0.643 V (schematic). The gate bias
# line reaches the varactors only through the gate resistors, which leave a seventh of its noise on
# the active gates' mean at 1 MHz (1.4 of 9.8 nV/sqrt(Hz), measured on one bank's line before the
# two lines were joined). The gates term counts that part (10% of its noise), and a term
# of its own would count it again at the full DC slope. The top nodes' impedance is 1.3 times higher
# oscillating than at the DC operating point (178 against 139 ohm), so their noise goes in as a
# current. Left without a term after one run each: the parked units' gates (-151 dBc/Hz), the tank
# common mode with the gates, top nodes and VBP held (-119 dBc/Hz), and the var2 switches' noise as
# it reaches VTUNE, the other end of what the control term counts (-119 dBc/Hz).
FM_TERMS = [
    ("gates", GATES, 30e-9, "the varactor gate bias of both banks and the gate resistors of the "
     "active units", TANK_NODES + CONTROLS + ["vtune"], "volts"),
    ("control", CONTROLS, 2e-6, "the var2 control switches between VTUNE and the active units",
     GATES + ["vtune"], "volts"),
    ("top", TOPS, 50e-6, "the current banks' own noise and the cores'", ["xdut.vbp"], "amps"),
    ("vbp", ["xdut.vbp"], 20e-6, "the bias block and IREF, through the banks", TOPS, "volts"),
]

# VTUNE's source noise belongs to the PLL's loop filter
QUIET = ["rtune"]
QUIET_REASON = ("VTUNE's source noise (rtune, the loop filter's stand-in in the fixture), which "
                "belongs to the PLL's loop filter")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise pnoise.EstimatorError(f"{name} is not set; run the bench through signoff")
    return value


def spiceinit_lines():
    osdi = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    modules = sorted(osdi.glob("*.osdi"))
    if not modules:
        raise pnoise.EstimatorError(f"{osdi}: no compiled models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {module}" for module in modules]
    return "\n".join(lines) + "\n"


def icur_codes(path):
    """ICUR code of every band from the table, as {band: code}."""
    if not path.is_file():
        raise pnoise.EstimatorError(f"{path}: no ICUR table; the bench runs every band at its "
                                    "code from it")
    lines = [(number, line.strip()) for number, line in
             enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines or lines[0][1].replace(" ", "") != "band,icur":
        raise pnoise.EstimatorError(f"{path}: expected the header line band,icur")
    codes = {}
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise pnoise.EstimatorError(f"{path}:{number}: unparsed line: {line}")
        band, code = (int(field) for field in fields)
        if band > 15 or code > 7 or band in codes:
            raise pnoise.EstimatorError(f"{path}:{number}: BAND {band}, ICUR {code} is out of "
                                        "range or repeats a band")
        codes[band] = code
    return codes


def icur_for(codes, band):
    if band not in codes:
        raise pnoise.EstimatorError(f"the ICUR table has no ICUR code for BAND {band}")
    return codes[band]


def frequency_at(setup, files, band, vtune):
    circuit = circuit_text(files, band, vtune)
    trial = pnoise.Setup(circuit=circuit, tanks=TANKS, step=setup.step,
                         stop=SEARCH_STOP, charge=setup.charge, noise_band=NOISE_BAND,
                         workdir=setup.workdir, spiceinit=setup.spiceinit)
    body = pnoise.source_lines(TANKS, ["0"] * len(TANKS))
    control = [pnoise.save_line(TANKS),
               f"tran {trial.step:.6e} {SEARCH_STOP:.6e} {SEARCH_STOP / 2:.6e} {trial.step:.6e}",
               "write search.raw"]
    name = f"search_band{band:02d}_vtune{vtune:.3f}"
    folder, _ = pnoise.run(trial, name, pnoise.deck(trial, body, control))
    vectors = pnoise.read_raw(folder / "search.raw")
    return pnoise.carrier(vectors["time"], pnoise.differential(vectors, TANKS[0]))


def fit(points):
    """VTUNE for the target from the measured (vtune, frequency) points: the frequency as a
    curve of VTUNE through the two points that bracket the target and the next nearest, solved
    inside the bracket."""
    below = max((point for point in points if point[1] < TARGET), key=lambda point: point[1])
    above = min((point for point in points if point[1] >= TARGET), key=lambda point: point[1])
    low, high = sorted((below[0], above[0]))
    rest = sorted((point for point in points if point not in (below, above)),
                  key=lambda point: abs(point[1] - TARGET))
    chosen = [below, above] + rest[:1]
    vtunes = np.array([point[0] for point in chosen])
    errors = np.array([point[1] for point in chosen]) / TARGET - 1
    roots = np.roots(np.polyfit(vtunes, errors, len(chosen) - 1))
    inside = [root.real for root in roots if abs(root.imag) < 1e-12 and low <= root.real <= high]
    if not inside:
        inside = [below[0] + errors[0] / (errors[0] - errors[1]) * (above[0] - below[0])]
    return round(inside[0], 3)


def search(setup, files, band):
    # both vtune ends of one band per round, then fits through the measured points. The search
    # runs at the bench's own step, because gear steps of 8 ps read 0.35% low against 4 ps at slow,
    # BAND 6, and C(V) bends enough there that one straight-line fit left the carrier 0.8% high.
    tried = set()
    for _ in range(SEARCH_ROUNDS):
        tried.add(band)
        low, high = pnoise.parallel(
            setup, lambda vtune: frequency_at(setup, files, band, vtune), SEARCH_VTUNE)
        print(f"pnoise: search BAND {band}: {low / 1e9:.4f} GHz at {SEARCH_VTUNE[0]} V, "
              f"{high / 1e9:.4f} GHz at {SEARCH_VTUNE[1]} V")
        if low <= TARGET <= high:
            points = [(SEARCH_VTUNE[0], low), (SEARCH_VTUNE[1], high)]
            for _ in range(SEARCH_FITS):
                vtune = fit(points)
                if any(vtune == point[0] for point in points):
                    break
                middle = frequency_at(setup, files, band, vtune)
                print(f"pnoise: search BAND {band}: {middle / 1e9:.4f} GHz at {vtune} V")
                points.append((vtune, middle))
                if abs(middle / TARGET - 1) <= SEARCH_TOLERANCE:
                    break
            return band, min(points, key=lambda point: abs(point[1] - TARGET))[0]
        middle = (low + high) / 2
        shift = max(1, round(abs(middle - TARGET) / BAND_STEP))
        # a higher band code adds capacitance and lowers the frequency
        band = min(15, max(0, band + shift if middle > TARGET else band - shift))
        if band in tried:
            break
    raise pnoise.EstimatorError(f"no band and vtune found for a carrier at 2.45 GHz "
                                f"(bands tried: {' '.join(str(code) for code in sorted(tried))})")


def copy_inputs(workdir, header, netlist, table):
    # every run of one bench call reads the same copy, although the tree may change meanwhile
    folder = workdir / "inputs"
    folder.mkdir(parents=True, exist_ok=True)
    files = {"header": header, "netlist": netlist, "icur": icur_codes(table)}
    for name, path in INPUTS.items():
        if not path.is_file():
            raise pnoise.EstimatorError(f"{path}: no such file")
        files[name] = folder / path.name
        shutil.copy(path, files[name])
    return files


def circuit_text(files, band, vtune):
    icur = icur_for(files["icur"], band)
    bits = " ".join(f"band{index}={(band >> index) & 1}" for index in range(4))
    bits += " " + " ".join(f"icur{index}={(icur >> index) & 1}" for index in range(3))
    return "\n".join([
        f"qvco pnoise: whole macro at band {band}, var 4, icur {icur}, carrier near 2.45 GHz",
        f".include {files['header']}",
        f".include {files['netlist']}",
        f".include {files['qvco']}",
        f".include {files['load']}",
        ".option method=trap reltol=1e-4",
        "",
        f".param {bits} var0=0 var1=0 var2=1",
        f".param vtune_v={vtune} en_start=1 ten=0",
        f".include {files['fixture']}",
        "",
        "* quadrature start, released at 5 ns",
        f".param finj={TARGET:g} ainj=2m tkick=4n iq_sign=1",
        f".include {files['kick']}",
        "",
        "* the kick's cosine drive is 2 mA into the q tank at time 0, which would unbalance the",
        "* .noise operating point, so this source cancels it at time 0 and is gone after 20 ps",
        "icancel xdut.qp0 xdut.qn0 pwl(0 {iq_sign*ainj} 20p 0)",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="pnoise bench of the qvco macro")
    parser.add_argument("--step", type=float, default=STEP)
    parser.add_argument("--phases", type=int, default=16)
    parser.add_argument("--charge", type=float, default=CHARGE)
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        workdir = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        corner = environment("SIGNOFF_CORNER")
        temperature = os.environ.get("SIGNOFF_TEMP", "?")
        for path in (header, netlist):
            if not path.is_file():
                raise pnoise.EstimatorError(f"{path}: no such file")

        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / ".spiceinit").write_text(spiceinit_lines())
        probe = pnoise.Setup(circuit="", tanks=TANKS, step=arguments.step,
                             stop=SEARCH_STOP, charge=arguments.charge, noise_band=NOISE_BAND,
                             workdir=workdir / "search", jobs=JOBS, spiceinit=workdir)
        # PNOISE_ICUR_TABLE names another table, for a trial outside the tree
        table = Path(os.environ.get("PNOISE_ICUR_TABLE") or ICUR_TABLE)
        files = copy_inputs(workdir, header, netlist, table)
        band, vtune = search(probe, files, BAND_HINT.get(corner, 8))
        circuit = circuit_text(files, band, vtune)
        (workdir / "pnoise_circuit.cir").write_text(circuit)

        terms = [pnoise.FmTerm(name, nodes, current, holds, held, refer)
                 for name, nodes, current, holds, held, refer in FM_TERMS]
        setup = pnoise.Setup(
            circuit=circuit, tanks=TANKS, step=arguments.step, stop=STOP,
            charge=arguments.charge, noise_band=NOISE_BAND, workdir=workdir / "runs",
            record_start=RECORD_START, phases=arguments.phases, jobs=JOBS, spiceinit=workdir,
            settle_cycles=SETTLE_CYCLES, measure_cycles=MEASURE_CYCLES,
            pulses_per_run=PULSES_PER_RUN, fm_terms=terms, fm_stop=FM_STOP, fm_quiet=QUIET,
            fm_quiet_reason=QUIET_REASON)
        result = pnoise.estimate(setup)

        error = result.carrier / TARGET - 1
        if abs(error) > TARGET_TOLERANCE:
            raise pnoise.EstimatorError(
                f"carrier {result.carrier / 1e9:.4f} GHz at BAND {band}, VTUNE {vtune} V is "
                f"{100 * error:+.2f}% from 2.45 GHz, over the 1% limit")
        pnoise.report(result, setup)
    except pnoise.EstimatorError as error:
        print(f"pnoise: error: {error}", file=sys.stderr)
        return 1

    print(f"pnoise: corner {corner} at {temperature} C, BAND {band}, VAR 4, ICUR "
          f"{files['icur'][band]} (from {table}), VTUNE {vtune} V, step "
          f"{arguments.step * 1e12:g} ps, charge {arguments.charge * 1e15:g} fC")
    print("pnoise: each tank's S_i also holds the noise of the other tank that reaches it through "
          "the coupling pair, and the two tanks are summed, so that part can be counted twice "
          "and the estimate leans high (pessimistic)")
    print(f"band_code = {band}")
    print(f"icur_code = {files['icur'][band]}")
    print(f"vtune_v = {vtune}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"pnoise: ngspice cpu time {children.ru_utime + children.ru_stime:.0f} s "
          f"on {JOBS} jobs")
    print(f"pnoise_wall_s = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
