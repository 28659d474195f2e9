#!/usr/bin/env python3
"""Model bench: fit the real-number model at the corner, trim on it, read its KVCO and link
frequencies, and hold it against whole-macro transistor runs."""

import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402
import model_records  # noqa: E402
import model_points  # noqa: E402

MODEL = ROOT / "model" / "qvco_model.sv"
TRIM_SOURCES = [MODEL, ROOT / "model" / "edge_counter.sv", ROOT / "model" / "trim_tb.sv"]
KVCO_SOURCES = [MODEL, ROOT / "model" / "kvco_tb.sv"]

# transistor runs: the trimmed code of each band at the VTUNE ends and the trim's two points
BANDS = (0, 8, 15)
VTUNES = (0.2, 0.3, 0.9, 1.0)
TRIM_VTUNES = (0.3, 0.9)
JOBS = 3


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def run(command, folder, log_name):
    with open(folder / log_name, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / log_name).read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{' '.join(str(part) for part in command)} failed in {folder}:\n{tail}")
    return text


def simulate(sources, top, folder, name, plusargs):
    binary = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", f"-I{MODEL.parent}", "-s", top, "-o", str(binary),
         *map(str, sources)], folder, f"{name}.build.log")
    text = run(["vvp", "-n", str(binary), *plusargs], folder, f"{name}.log")
    for line in text.splitlines():
        if re.search(r"\b(FAIL|FATAL|ERROR)\b", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()}")
    return text


def transistor_band(header, netlist, folder, band, var, icur, guesses):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(model_fit.spiceinit_lines())
    text, starts = model_points.deck(header, netlist, band, var, icur, list(VTUNES), guesses,
                                     "points.txt")
    (folder / "points.sp").write_text(text)
    log = run(["ngspice", "-b", "points.sp"], folder, "points.log")
    if re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"BAND {band}: ngspice reported an error, see {folder / 'points.log'}")
    return model_points.read_points(folder / "points.txt", list(VTUNES), starts)


def main():
    started = time.monotonic()
    try:
        workdir = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        temp = float(environment("SIGNOFF_TEMP"))
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "condition.txt").write_text(f"{corner} {vdd} {temp}\n")

        # fit
        params = model_fit.fit_corner(header, netlist, corner, workdir / "fit", jobs=JOBS)

        # trim on the model, then the reading that shares no code with it
        trim = workdir / "trim"
        trim.mkdir(exist_ok=True)
        codes_file = trim / "codes.txt"
        simulate(TRIM_SOURCES, "trim_tb", trim, "trim",
                 [f"+qvco_params={params}", f"+trim_codes={codes_file}"])
        codes = model_records.read_codes(codes_file)
        reading = simulate(KVCO_SOURCES, "kvco_tb", trim, "kvco",
                           [f"+qvco_params={params}", f"+trim_codes={codes_file}"])
        for line in reading.splitlines():
            if re.match(r"^(kvco_mhz_v|link_margin_mhz) = ", line):
                print(line)
            elif line.strip():
                print(f"model: {line.strip()}")

        # model at the transistor points, the corner's own supply and temperature
        points = [(band, *codes[band], vtune, vdd, temp) for band in BANDS for vtune in VTUNES]
        agree = workdir / "agree"
        agree.mkdir(exist_ok=True)
        modelled = dict(zip(((point[0], point[3]) for point in points),
                            model_records.model_frequencies(params, points, agree)))

        def band_run(band):
            var, icur = codes[band]
            guesses = [modelled[(band, vtune)] for vtune in VTUNES]
            return band, transistor_band(header, netlist, agree / f"band{band:02d}", band,
                                         var, icur, guesses)

        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            measured = dict(pool.map(band_run, BANDS))
    except (BenchError, model_fit.ModelFitError, model_records.RecordError,
            model_points.waveform.WaveformError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # figures
    for band in BANDS:
        var, icur = codes[band]
        frequency = {}
        for point in measured[band]:
            model = modelled[(band, point.vtune)]
            frequency[point.vtune] = (model, point.frequency)
            print(f"model: BAND {band}, VAR {var}, ICUR {icur}, VTUNE {point.vtune:.1f} V: model "
                  f"{model / 1e9:.5f} GHz, transistors {point.frequency / 1e9:.5f} GHz")
            print(f"f_err_pct = {100 * abs(model / point.frequency - 1):.4f}")
            print(f"point_drift_pct = {abs(point.drift_pct):.4f}")
        low, high = TRIM_VTUNES
        span = high - low
        kvco_model = (frequency[high][0] - frequency[low][0]) / span / 1e6
        kvco_transistors = (frequency[high][1] - frequency[low][1]) / span / 1e6
        print(f"model: BAND {band}: KVCO {kvco_model:.1f} MHz/V on the model, "
              f"{kvco_transistors:.1f} MHz/V on the transistors")
        print(f"kvco_err_pct = {100 * abs(kvco_model / kvco_transistors - 1):.3f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: corner {corner}, {vdd} V, {temp} C; {time.monotonic() - started:.0f} s, "
          f"child cpu {children.ru_utime + children.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
