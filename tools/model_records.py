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


def frequencies(params, points, folder):
    listing = folder / "points.txt"
    listing.write_text("".join(f"{band} {var} {icur} {vtune} {vdd} {temp}\n"
                               for band, var, icur, vtune, vdd, temp in points))
    binary = folder / "points.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "points_tb", "-o", str(binary),
                    *map(str, SOURCES)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+qvco_params={params}",
                             f"+points={listing}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"points_tb failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    values = [float(value) for value in
              re.findall(r"^point \d+ freq_hz (\S+)", result.stdout, re.M)]
    if len(values) != len(points):
        raise RecordError(f"points_tb printed {len(values)} frequencies for {len(points)} points")
    return values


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
                values = frequencies(params, points, Path(folder))
            for (band, var, icur, vtune, _, _), value in zip(points, values):
                rows.append((corner, vdd, temp, band, var, icur, vtune, value))
    except (RecordError, subprocess.CalledProcessError, OSError) as error:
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
