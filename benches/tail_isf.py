#!/usr/bin/env python3

import argparse
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import pnoise  # noqa: E402
import pnoise_run as bench  # noqa: E402

# the sources of each core's PMOS cross-coupled pair, fed by the current banks
TOPS = [("xdut.xcore.vtopi", "0"), ("xdut.xcore.vtopq", "0")]
NAMES = ["topi", "topq"]
HARMONICS = 3
# two ngspice runs at once at most
JOBS = 2
RECORD = "isf_rows.csv"

# a kick on a top node moves the tank amplitude and common mode, and the phase still drifts by
# 0.1 mrad a cycle 17 cycles later, so each pulse gets 24 cycles to settle before its window
SETTLE_CYCLES = 24
STOP = 70e-9
RECORD_HEADER = "node,phase,shift_rad,scatter_rad"


def fit_harmonics(phases, values, harmonics=HARMONICS):
    """Least-squares fit of values = c0 + sum of a_n cos(2 pi n x) + b_n sin(2 pi n x) over phase
    fractions x in [0, 1). Returns (cosines, sines), each of length harmonics + 1, with the mean
    c0 in cosines[0] and sines[0] = 0."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape:
        raise pnoise.EstimatorError("phases and values must be two lists of one length")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise pnoise.EstimatorError("NaN or infinite phase or sensitivity")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise pnoise.EstimatorError("phase fractions must lie in [0, 1)")
    distinct = np.unique(np.round(phases, 9))
    if len(distinct) < 2 * harmonics + 2:
        raise pnoise.EstimatorError(f"{len(distinct)} distinct phases are too few to fit "
                                    f"{harmonics} harmonics with a residual")
    # a gap wider than half the shortest period fitted leaves that harmonic unresolved
    gaps = np.diff(np.concatenate([distinct, [distinct[0] + 1]]))
    if np.max(gaps) > 1 / (2 * harmonics):
        raise pnoise.EstimatorError(f"phases leave a gap of {np.max(gaps):.3f} of a period")

    angle = 2 * math.pi * phases
    columns = [np.ones_like(angle)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    if rank < len(columns):
        raise pnoise.EstimatorError("phases do not resolve every harmonic")
    cosines = np.concatenate([[solution[0]], solution[1::2]])
    sines = np.concatenate([[0.0], solution[2::2]])
    return cosines, sines


def magnitudes(cosines, sines):
    """c_n of the form c0 + sum of c_n cos(n x + theta_n): the signed mean, then amplitudes."""
    values = np.hypot(cosines, sines)
    values[0] = cosines[0]
    return values


def harmonic_phase_noise(amplitudes, densities, offset):
    """L(offset) as a power ratio from harmonics 1 and up. amplitudes: c_n (rad/C), n = 0, 1, ...;
    densities: {n: (S at n f0 - offset, S at n f0 + offset)} in A^2/Hz, one-sided."""
    if not offset > 0:
        raise pnoise.EstimatorError("offset must be positive")
    omega = 2 * math.pi * offset
    total = 0.0
    for order in range(1, len(amplitudes)):
        if order not in densities:
            raise pnoise.EstimatorError(f"no noise density near harmonic {order}")
        below, above = densities[order]
        if not (below > 0 and above > 0 and math.isfinite(below) and math.isfinite(above)):
            raise pnoise.EstimatorError(f"noise density near harmonic {order} is not a positive "
                                        "finite value")
        # each sideband at n f0 +/- offset lands on the carrier's sideband at the offset
        total += amplitudes[order] ** 2 * (below + above) / (8 * omega ** 2)
    return total


def write_record(path, rows, names):
    lines = [RECORD_HEADER]
    lines += [f"{names[index]},{phase:.9f},{shift:.9e},{scatter:.9e}"
              for index, phase, shift, scatter in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """{node: (phases, shifts, scatters)} from a record written by write_record."""
    path = Path(path)
    if not path.is_file():
        raise pnoise.EstimatorError(f"{path}: no injection record")
    lines = [(number, line.strip()) for number, line in
             enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines or lines[0][1] != RECORD_HEADER:
        raise pnoise.EstimatorError(f"{path}: expected the header line {RECORD_HEADER}")
    record = {}
    for number, line in lines[1:]:
        fields = line.split(",")
        try:
            if len(fields) != 4 or not fields[0]:
                raise ValueError
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise pnoise.EstimatorError(f"{path}:{number}: unparsed line: {line}")
        if not all(math.isfinite(value) for value in values):
            raise pnoise.EstimatorError(f"{path}:{number}: NaN or infinite value")
        record.setdefault(fields[0], []).append(values)
    if not record:
        raise pnoise.EstimatorError(f"{path}: no injection rows")
    return {node: tuple(np.array(column) for column in zip(*rows))
            for node, rows in record.items()}


def top_density(setup, index, carrier, order):
    """Noise current density (A^2/Hz) into the top node at order times the carrier, minus and
    plus the offset, from .noise at the DC operating point."""
    node = setup.injections[index][0]
    name = f"noise_{NAMES[index]}_h{order}"
    _, input_noise, _, _ = pnoise.noise_run(
        setup, name, f"v({node})", f"ipnoise{index + 1}", order * carrier - setup.offset,
        order * carrier + setup.offset, 2)
    return float(input_noise[0] ** 2), float(input_noise[1] ** 2)


def measure(setup):
    """Injection rows, carrier, worst tracking and densities {index: {order: (below, above)}}."""
    Path(setup.workdir).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=setup.jobs) as pool:
        reference = pool.submit(pnoise.transient, setup, "saved", pnoise.idle_sources(setup),
                                setup.stop, None, True).result()
        carrier = pnoise.carrier(reference["time"],
                                 pnoise.differential(reference, setup.tanks[0]))
        plan = pnoise.sequence_plan(setup, reference, carrier)
        inject_jobs = [pool.submit(pnoise.inject, setup, reference, carrier, item)
                       for item in plan]
        density_jobs = {(index, order): pool.submit(top_density, setup, index, carrier, order)
                        for index in range(len(setup.injections))
                        for order in range(1, HARMONICS + 1)}
        results = [job.result() for job in inject_jobs]
        densities = {}
        for (index, order), job in density_jobs.items():
            densities.setdefault(index, {})[order] = job.result()
    worst = pnoise.worst_tracking(setup, results)
    rows = [row for result in results for row in result[0]]
    return rows, carrier, worst, densities


def combine(setup, record, densities):
    """Per node: (c_n, fit residual rms, largest scatter, L as a power ratio)."""
    figures = {}
    for index, name in enumerate(NAMES):
        if name not in record:
            raise pnoise.EstimatorError(f"the injection record has no rows for {name}")
        phases, shifts, scatters = record[name]
        if len(phases) != setup.phases:
            raise pnoise.EstimatorError(f"{name}: {len(phases)} injections, expected "
                                        f"{setup.phases}")
        if np.max(np.abs(shifts)) < 10 * np.max(scatters):
            raise pnoise.EstimatorError(
                f"{name}: phase shifts (largest {np.max(np.abs(shifts)):.3g} rad) are within "
                f"10 times their scatter ({np.max(scatters):.3g} rad); raise the charge")
        sensitivity = shifts / setup.charge
        cosines, sines = fit_harmonics(phases, sensitivity)
        angle = 2 * math.pi * phases
        model = cosines[0] + sum(cosines[order] * np.cos(order * angle)
                                 + sines[order] * np.sin(order * angle)
                                 for order in range(1, HARMONICS + 1))
        residual = float(np.sqrt(np.mean((sensitivity - model) ** 2)))
        amplitudes = magnitudes(cosines, sines)
        power = harmonic_phase_noise(amplitudes, densities[index], setup.offset)
        figures[name] = (amplitudes, residual, float(np.max(scatters)), power)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="bank noise near the carrier's harmonics, "
                                     "through the ISF of the top nodes")
    parser.add_argument("--step", type=float, default=bench.STEP)
    parser.add_argument("--phases", type=int, default=16)
    parser.add_argument("--charge", type=float, default=bench.CHARGE)
    parser.add_argument("--band", type=int, help="BAND code; with --vtune, skips the search")
    parser.add_argument("--vtune", type=float)
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        if (arguments.band is None) != (arguments.vtune is None):
            raise pnoise.EstimatorError("--band and --vtune go together")
        workdir = Path(bench.environment("SIGNOFF_DIR")).resolve()
        header = Path(bench.environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(bench.environment("SIGNOFF_NETLIST")).resolve()
        corner = bench.environment("SIGNOFF_CORNER")
        temperature = os.environ.get("SIGNOFF_TEMP", "?")
        for path in (header, netlist):
            if not path.is_file():
                raise pnoise.EstimatorError(f"{path}: no such file")

        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / ".spiceinit").write_text(bench.spiceinit_lines())
        files = bench.copy_inputs(workdir, header, netlist, bench.ICUR_TABLE)
        if arguments.band is None:
            probe = pnoise.Setup(circuit="", tanks=bench.TANKS, step=arguments.step,
                                 stop=bench.SEARCH_STOP, charge=arguments.charge,
                                 noise_band=bench.NOISE_BAND, workdir=workdir / "search",
                                 jobs=JOBS, spiceinit=workdir)
            band, vtune = bench.search(probe, files, bench.BAND_HINT.get(corner, 8))
        else:
            band, vtune = arguments.band, arguments.vtune
        circuit = bench.circuit_text(files, band, vtune)
        (workdir / "tail_isf_circuit.cir").write_text(circuit)

        setup = pnoise.Setup(
            circuit=circuit, tanks=bench.TANKS, step=arguments.step, stop=STOP,
            charge=arguments.charge, noise_band=bench.NOISE_BAND, workdir=workdir / "runs",
            record_start=bench.RECORD_START, phases=arguments.phases, jobs=JOBS,
            spiceinit=workdir, settle_cycles=SETTLE_CYCLES,
            measure_cycles=bench.MEASURE_CYCLES, pulses_per_run=bench.PULSES_PER_RUN,
            injections=TOPS)
        rows, carrier, worst, densities = measure(setup)
        write_record(workdir / RECORD, rows, NAMES)
        figures = combine(setup, read_record(workdir / RECORD), densities)

        error = carrier / bench.TARGET - 1
        if abs(error) > bench.TARGET_TOLERANCE:
            raise pnoise.EstimatorError(
                f"carrier {carrier / 1e9:.4f} GHz at BAND {band}, VTUNE {vtune} V is "
                f"{100 * error:+.2f}% from 2.45 GHz, over the 1% limit")
        total = pnoise.dbc(sum(figure[3] for figure in figures.values()))
    except pnoise.EstimatorError as error:
        print(f"tail_isf: error: {error}", file=sys.stderr)
        return 1

    offset = setup.offset
    print(f"tail_isf: corner {corner} at {temperature} C, BAND {band}, VAR 4, ICUR "
          f"{files['icur'][band]}, VTUNE {vtune} V, carrier {carrier / 1e9:.4f} GHz, step "
          f"{arguments.step * 1e12:g} ps, charge {arguments.charge * 1e15:g} fC into each top "
          f"node at {setup.phases} phases, {setup.settle_cycles} cycles to settle and "
          f"{setup.measure_cycles} to measure")
    print("tail_isf: the densities come from .noise at the DC operating point, not the "
          "oscillating one")
    for index, name in enumerate(NAMES):
        amplitudes, residual, scatter, power = figures[name]
        print(f"tail_isf: {name} ({TOPS[index][0]}): ISF c0 to c{HARMONICS} (rad/C) "
              + " ".join(f"{value:.4g}" for value in amplitudes)
              + f", fit residual {residual:.3g} rad/C, scatter {scatter:.3g} rad")
        for order in range(HARMONICS + 1):
            print(f"{name}_c{order} = {amplitudes[order]:.4g}")
        for order in range(1, HARMONICS + 1):
            below, above = densities[index][order]
            print(f"{name}_h{order}_pa = {math.sqrt((below + above) / 2) * 1e12:.4g}")
            print(f"tail_isf: {name}: {math.sqrt(below) * 1e12:.4g} and "
                  f"{math.sqrt(above) * 1e12:.4g} pA/sqrt(Hz) at {order} f0 -/+ "
                  f"{offset / 1e6:g} MHz")
        print(f"{name}_dbc = {pnoise.dbc(power):.2f}")
    print(f"carrier_ghz = {carrier / 1e9:.6f}")
    print(f"track_phase_deg = {worst.phase_deg:.5f}")
    print(f"track_amplitude_pct = {100 * worst.amplitude:.5f}")
    print(f"band_code = {band}")
    print(f"vtune_v = {vtune}")
    print(f"{pnoise.label(offset)} = {total:.2f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tail_isf: ngspice cpu time {children.ru_utime + children.ru_stime:.0f} s on "
          f"{JOBS} jobs")
    print(f"tail_isf_wall_s = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
