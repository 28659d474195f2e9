#!/usr/bin/env python3
"""Whole-macro transistor runs of the model bench: one run a band, VTUNE stepped through the
points, the frequency read after each step from the buffer outputs."""

import argparse
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import waveform  # noqa: E402

STEP = 5e-12
KICK_END = 6e-9
FIRST_PRESET = (7e-9, 17e-9)
# after a step the gates sit off their line by the share of the step that the varactors couple,
# so the preset holds them again for PRESET_HOLD
PRESET_HOLD = 4e-9
PRESET_EDGES = (1e-9, 2e-9)
READ_DELAY = 2e-9
WINDOW_CYCLES = 10
WINDOWS = 2
# a tester drives VTUNE from a low impedance between points; the loop filter's 2 k would
# hold each step for tens of ns
VTUNE_SOURCE_OHM = 100
SETTLED_PCT = 0.05

INCLUDES = ("circuit/qvco.spice", "benches/loads/div2_load.spice")


@dataclass
class Point:
    vtune: float
    reading: tuple
    frequency: float
    drift_pct: float


def schedule(vtunes, frequency_guess):
    """Start and end of every point's reading, and the PWL lists for VTUNE and the preset."""
    period = 1 / min(frequency_guess)
    reading = WINDOWS * WINDOW_CYCLES * period * 1.15
    rise, fall = PRESET_EDGES
    on, off = FIRST_PRESET
    vtune_pwl = [0.0, vtunes[0]]
    preset_pwl = [0.0, 0.0, on, 0.0, on + rise, 1.0, off, 1.0, off + fall, 0.0]
    starts = [(off + fall + READ_DELAY, off + fall + READ_DELAY + reading)]
    for index in range(1, len(vtunes)):
        step = starts[-1][1] + 0.1e-9
        vtune_pwl += [step, vtunes[index - 1], step + 50e-12, vtunes[index]]
        on = step + 0.5e-9
        off = on + rise + PRESET_HOLD
        preset_pwl += [on, 0.0, on + rise, 1.0, off, 1.0, off + fall, 0.0]
        starts.append((off + fall + READ_DELAY, off + fall + READ_DELAY + reading))
    stop = starts[-1][1] + 0.2e-9
    return starts, stop, vtune_pwl, preset_pwl


def pwl_text(values):
    return " ".join(f"{value:.6g}" for value in values)


def deck(header, netlist, band, var, icur, vtunes, frequency_guess, data_file):
    starts, stop, vtune_pwl, preset_pwl = schedule(vtunes, frequency_guess)
    bits = " ".join(f"band{index}={(band >> index) & 1}" for index in range(4))
    bits += " " + " ".join(f"var{index}={(var >> index) & 1}" for index in range(3))
    bits += " " + " ".join(f"icur{index}={(icur >> index) & 1}" for index in range(3))
    lines = [
        f"qvco model point runs: band {band}, var {var}, icur {icur}, vtune stepped",
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT / name}" for name in INCLUDES),
        ".option method=trap reltol=1e-4",
        "",
        f".param {bits}",
        f".param vtune_v={vtunes[0]} en_start=1 ten=0",
        f".include {ROOT / 'benches/fixture.spice'}",
        "",
        f".param finj={frequency_guess[0]:.6g} ainj=2m tkick={KICK_END:.3g} iq_sign=1",
        f".include {ROOT / 'benches/kick.spice'}",
        f".include {ROOT / 'benches/gate_preset.spice'}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ip) v(in) v(qp) v(qn) v(vtune)",
        f"alter rtune = {VTUNE_SOURCE_OHM}",
        f"alter @vtunes[pwl] = [ {pwl_text(vtune_pwl)} ]",
        f"alter @vpreset[pwl] = [ {pwl_text(preset_pwl)} ]",
        f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
        f"wrdata {data_file} v(ip)-v(in) v(qp)-v(qn) v(vtune)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", starts


def read_points(path, vtunes, starts):
    data = np.loadtxt(path, skiprows=1)
    time, signal_i, signal_q, vtune = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    edges = waveform.crossings(time, signal_i)
    points = []
    for target, (start, stop) in zip(vtunes, starts):
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < WINDOWS * WINDOW_CYCLES + 1:
            raise waveform.WaveformError(
                f"VTUNE {target} V: {len(inside)} crossings between {start * 1e9:.2f} and "
                f"{stop * 1e9:.2f} ns, {WINDOWS * WINDOW_CYCLES + 1} needed")
        held = np.interp(inside[0], time, vtune)
        if abs(held - target) > 1e-3:
            raise waveform.WaveformError(
                f"VTUNE reads {held:.4f} V at {inside[0] * 1e9:.2f} ns, not {target} V")
        first = WINDOW_CYCLES / (inside[WINDOW_CYCLES] - inside[0])
        last = WINDOW_CYCLES / (inside[2 * WINDOW_CYCLES] - inside[WINDOW_CYCLES])
        points.append(Point(target, (inside[0], inside[2 * WINDOW_CYCLES]), last,
                            100 * (last / first - 1)))
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole-macro frequency at stepped VTUNE points")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--var", type=int, required=True)
    parser.add_argument("--icur", type=int, required=True)
    parser.add_argument("--vtune", type=float, nargs="+", required=True)
    parser.add_argument("--guess", type=float, nargs="+", required=True,
                        help="expected frequency at each point in Hz")
    parser.add_argument("--workdir", default=".")
    arguments = parser.parse_args(argv)

    workdir = Path(arguments.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    text, starts = deck(Path(arguments.header).resolve(), Path(arguments.netlist).resolve(),
                        arguments.band, arguments.var, arguments.icur, arguments.vtune,
                        arguments.guess, "points.txt")
    (workdir / "points.sp").write_text(text)
    with open(workdir / "points.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "points.sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"model points: ngspice failed, see {workdir / 'points.log'}", file=sys.stderr)
        return 1
    for point in read_points(workdir / "points.txt", arguments.vtune, starts):
        print(f"vtune {point.vtune:.3f} V: {point.frequency / 1e9:.5f} GHz, drift "
              f"{point.drift_pct:+.4f} %, read {point.reading[0] * 1e9:.2f} to "
              f"{point.reading[1] * 1e9:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
