#!/usr/bin/env python3

import argparse
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT / "tools"))
import pnoise  # noqa: E402

TARGET = 2.45e9
TARGET_TOLERANCE = 0.01

# starting band of the search at var 4, icur 4
BAND_HINT = {"slow": 6}
BAND_STEP = 35e6
SEARCH_VTUNE = (0.3, 0.9)
SEARCH_STOP = 18e-9
SEARCH_STEP = 8e-12
SEARCH_ROUNDS = 3

TANKS = [("xdut.ip0", "xdut.in0"), ("xdut.qp0", "xdut.qn0")]

# sequential injection: one saved run with no injection, then for each tank runs of
# PULSES_PER_RUN pulses one after another, each pulse SETTLE + MEASURE + 1 cycles after the last;
# STOP holds the first pulse (after RECORD_START and a window of MEASURE cycles) and four more spacings
STEP = 4e-12
STOP = 44e-9
RECORD_START = 10e-9
PULSES_PER_RUN = 4
CHARGE = 10e-15
NOISE_BAND = (2.40e9, 2.50e9)
SETTLE_CYCLES = 8
MEASURE_CYCLES = 8
JOBS = 4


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


def frequency_at(setup, header, netlist, band, vtune):
    circuit = circuit_text(header, netlist, band, vtune)
    trial = pnoise.Setup(circuit=circuit, tanks=TANKS, inductors=[], step=SEARCH_STEP,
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


def interpolate(ends):
    (vtune_low, low), (vtune_high, high) = ends
    return round(vtune_low + (TARGET - low) / (high - low) * (vtune_high - vtune_low), 3)


def search(setup, header, netlist, band):
    # both vtune ends of one band per round, then two straight-line fits
    tried = set()
    for _ in range(SEARCH_ROUNDS):
        tried.add(band)
        low, high = pnoise.parallel(
            setup, lambda vtune: frequency_at(setup, header, netlist, band, vtune), SEARCH_VTUNE)
        print(f"pnoise: search BAND {band}: {low / 1e9:.4f} GHz at {SEARCH_VTUNE[0]} V, "
              f"{high / 1e9:.4f} GHz at {SEARCH_VTUNE[1]} V")
        if low <= TARGET <= high:
            ends = [(SEARCH_VTUNE[0], low), (SEARCH_VTUNE[1], high)]
            vtune = interpolate(ends)
            middle = frequency_at(setup, header, netlist, band, vtune)
            print(f"pnoise: search BAND {band}: {middle / 1e9:.4f} GHz at {vtune} V")
            ends[0 if middle < TARGET else 1] = (vtune, middle)
            return band, interpolate(ends)
        middle = (low + high) / 2
        shift = max(1, round(abs(middle - TARGET) / BAND_STEP))
        # a higher band code adds capacitance and lowers the frequency
        band = min(15, max(0, band + shift if middle > TARGET else band - shift))
        if band in tried:
            break
    raise pnoise.EstimatorError(f"no band and vtune found for a carrier at 2.45 GHz "
                                f"(bands tried: {' '.join(str(code) for code in sorted(tried))})")


def circuit_text(header, netlist, band, vtune):
    bits = " ".join(f"band{index}={(band >> index) & 1}" for index in range(4))
    return "\n".join([
        "qvco pnoise: whole macro at var 4, icur 4, carrier near 2.45 GHz",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuit' / 'qvco.spice'}",
        f".include {ROOT / 'benches' / 'loads' / 'div2_load.spice'}",
        ".option method=gear reltol=1e-4",
        "",
        f".param {bits} var0=0 var1=0 var2=1 icur0=0 icur1=0 icur2=1",
        f".param vtune_v={vtune} en_start=1 ten=0",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        "",
        "* quadrature start, released at 5 ns",
        f".param finj={TARGET:g} ainj=2m tkick=4n iq_sign=1",
        f".include {ROOT / 'benches' / 'kick.spice'}",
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
        probe = pnoise.Setup(circuit="", tanks=TANKS, inductors=[], step=arguments.step,
                             stop=SEARCH_STOP, charge=arguments.charge, noise_band=NOISE_BAND,
                             workdir=workdir / "search", jobs=JOBS, spiceinit=workdir)
        band, vtune = search(probe, header, netlist, BAND_HINT.get(corner, 8))
        circuit = circuit_text(header, netlist, band, vtune)
        (workdir / "pnoise_circuit.cir").write_text(circuit)

        setup = pnoise.Setup(
            circuit=circuit, tanks=TANKS, inductors=[], step=arguments.step, stop=STOP,
            charge=arguments.charge, noise_band=NOISE_BAND, workdir=workdir / "runs",
            record_start=RECORD_START, phases=arguments.phases, jobs=JOBS, spiceinit=workdir,
            settle_cycles=SETTLE_CYCLES,
            measure_cycles=MEASURE_CYCLES, restart_mode="sequence",
            pulses_per_run=PULSES_PER_RUN)
        result = pnoise.estimate(setup)

        error = result.carrier / TARGET - 1
        if abs(error) > TARGET_TOLERANCE:
            raise pnoise.EstimatorError(
                f"carrier {result.carrier / 1e9:.4f} GHz at BAND {band}, VTUNE {vtune} V is "
                f"{100 * error:+.2f}% from 2.45 GHz, over the 1% limit")
    except pnoise.EstimatorError as error:
        print(f"pnoise: error: {error}", file=sys.stderr)
        return 1

    pnoise.report(result, setup)
    print(f"pnoise: corner {corner} at {temperature} C, BAND {band}, VAR 4, ICUR 4, "
          f"VTUNE {vtune} V, step {arguments.step * 1e12:g} ps, charge "
          f"{arguments.charge * 1e15:g} fC")
    print("pnoise: each tank's S_i also holds the noise of the other tank that reaches it through "
          "the coupling pair, and the two tanks are summed, so that part can be counted twice "
          "and the estimate leans high (pessimistic)")
    print(f"band_code = {band}")
    print(f"vtune_v = {vtune}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"pnoise: ngspice cpu time {children.ru_utime + children.ru_stime:.0f} s "
          f"on {JOBS} jobs")
    print(f"pnoise_wall_s = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
