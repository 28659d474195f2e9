#!/usr/bin/env python3
"""Model records: the frequency of every band and VAR code against VTUNE at each corner, from the
parameters that a model bench run fitted."""

import argparse
import csv
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "qvco_model.sv", ROOT / "model" / "points_tb.sv"]
VTUNES = [round(0.1 * index, 1) for index in range(13)]

POINT_LINE = re.compile(r"^point \d+ freq_hz (\S+)", re.M)
CODE_LINE = re.compile(
    r"^band (\d+) var (\d+) icur (\d+) kvco_mhz_v (\S+) f03_hz (\S+) f09_hz (\S+)$")
LINK_LINE = re.compile(r"^link (\S+) band (\d+) vtune_est (\S+)$")


class RecordError(Exception):
    pass


def corner_runs(folder):
    """(corner, parameter file, vdd, temp) of every corner run under a model bench folder."""
    runs = []
    for condition in sorted(Path(folder).rglob("condition.txt")):
        fields = condition.read_text().split()
        if len(fields) != 3:
            raise RecordError(f"{condition}: expected 'corner vdd temp'")
        params = condition.parent / "fit" / "params.txt"
        if not params.is_file():
            raise RecordError(f"{params}: no such file")
        runs.append((fields[0], params, float(fields[1]), float(fields[2])))
    if not runs:
        raise RecordError(f"{folder}: no model bench run (no condition.txt)")
    return runs


def point_frequencies(text, count):
    """Frequencies that points_tb printed, one a point, in order."""
    values = [float(value) for value in POINT_LINE.findall(text)]
    if len(values) != count:
        raise RecordError(f"points_tb printed {len(values)} frequencies for {count} points")
    return values


def model_frequencies(params, points, folder):
    """The model's own frequency at each (band, var, icur, vtune, vdd, temp)."""
    folder = Path(folder)
    listing = folder / "points.txt"
    listing.write_text("".join(f"{band} {var} {icur} {vtune} {vdd} {temp}\n"
                               for band, var, icur, vtune, vdd, temp in points))
    binary = folder / "points.vvp"
    commands = [["iverilog", "-g2012", "-s", "points_tb", "-o", str(binary), *map(str, SOURCES)],
                ["vvp", "-n", str(binary), f"+qvco_params={params}", f"+points={listing}"]]
    for command in commands:
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError:
            raise RecordError(f"{command[0]} is not on the path, it runs the model")
        output = result.stdout + result.stderr
        (folder / f"points.{command[0]}.log").write_text(output)
        if result.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", output, re.IGNORECASE):
            tail = "\n".join(output.splitlines()[-10:])
            raise RecordError(f"{' '.join(command[:2])} failed in {folder}:\n{tail}")
    return point_frequencies(result.stdout, len(points))


def read_codes(path):
    """Frozen VAR and ICUR code of every band, {band: (var, icur)}, from the trim's codes file."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    codes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#") or LINK_LINE.match(line):
            continue
        match = CODE_LINE.match(line)
        if not match:
            raise RecordError(f"{path}:{number}: unparsed line: {line}")
        band = int(match[1])
        if band in codes:
            raise RecordError(f"{path}:{number}: BAND {band} appears twice")
        codes[band] = (int(match[2]), int(match[3]))
    missing = [band for band in range(16) if band not in codes]
    if missing:
        raise RecordError(f"{path}: no code for BAND {' '.join(map(str, missing))}")
    return codes


def icur_table(params):
    for line in Path(params).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "icur_table":
            if len(fields) != 17:
                raise RecordError(f"{params}: icur_table needs 16 codes")
            return [int(field) for field in fields[1:]]
    raise RecordError(f"{params}: no icur_table line")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a model bench run folder of signoff sim or signoff run")
    parser.add_argument("--out", required=True, help="CSV file to write")
    arguments = parser.parse_args(argv)

    try:
        rows = []
        for corner, params, vdd, temp in corner_runs(arguments.folder):
            codes = icur_table(params)
            points = [(band, var, codes[band], vtune, vdd, temp)
                      for band in range(16) for var in range(8) for vtune in VTUNES]
            with tempfile.TemporaryDirectory() as folder:
                values = model_frequencies(params, points, folder)
            for (band, var, icur, vtune, _, _), value in zip(points, values):
                rows.append((corner, vdd, temp, band, var, icur, vtune, value))
    except (RecordError, OSError) as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        return 1

    with open(arguments.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# written by tools/model_records.py from " + str(arguments.folder)])
        writer.writerow(["corner", "vdd_v", "temp_c", "band", "var", "icur", "vtune_v",
                         "freq_ghz"])
        for corner, vdd, temp, band, var, icur, vtune, value in rows:
            writer.writerow([corner, vdd, temp, band, var, icur, vtune, f"{value / 1e9:.6f}"])
    print(f"model_records: {len(rows)} points written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
