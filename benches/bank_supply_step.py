#!/usr/bin/env python3
"""I-to-Q lead with one core's bank supply stepped against the other's (outside CI).

Reruns a finished iq_nominal run of signoff/qvco.toml in a copy of its folder, in which the bank
units of one core take their source and n-well from vdd through a voltage source of the given
step, and prints the lead of both runs.
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INSTANCES = {"i": "xcorei", "q": "xcoreq"}
STEPPED = "qvco_half_step"


class StepError(Exception):
    pass


def stepped_cells(text, core, step_mv):
    if core not in INSTANCES:
        raise StepError(f"unknown core {core!r}")
    match = re.search(r"^\.subckt\s+qvco_half\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise StepError("no subcircuit qvco_half")
    lines = match.group(0).splitlines()
    lines[0] = re.sub(r"^(\.subckt\s+)qvco_half\b", rf"\g<1>{STEPPED}", lines[0], flags=re.I)
    lines[-1] = f".ends {STEPPED}"

    # bank units: source and bulk move to the stepped rail
    count = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and re.match(r"xb\d", words[0], re.I):
            if words[3:5] != ["vdd", "vdd"]:
                raise StepError(f"bank unit without source and bulk on vdd: {line!r}")
            words[3:5] = ["vdd_step", "vdd_step"]
            lines[index] = " ".join(words)
            count += 1
    if count != 12:
        raise StepError(f"expected 12 bank units in qvco_half, found {count}")
    lines.insert(1, f"vstep vdd_step vdd dc {step_mv:g}m")

    instance = INSTANCES[core]
    pattern = re.compile(rf"^({instance}\s.*\s)qvco_half\s*$", re.M | re.I)
    text, found = pattern.subn(rf"\g<1>{STEPPED}", text)
    if found != 1:
        raise StepError(f"expected one instance {instance} of qvco_half, found {found}")
    return text + "\n" + "\n".join(lines) + "\n"


def lead(folder):
    command = [sys.executable, str(ROOT / "tools" / "waveform.py"), "osc", "iq.txt", "--keep-void"]
    completed = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "lead.log").write_text(completed.stdout + completed.stderr)
    found = re.search(r"^iq_lead_deg\s*=\s*(\S+)", completed.stdout, re.M)
    if completed.returncode != 0 or not found:
        raise StepError(f"{folder}: no lead from waveform.py (see lead.log)")
    return float(found.group(1))


def spice_init(source):
    # signoff keeps the simulator's start-up file (osdi models, one thread) beside its run folders
    for parent in source.parents:
        path = parent / "spice" / ".spiceinit"
        if path.is_file():
            return path
    raise StepError(f"{source}: no spice/.spiceinit above the run")


def prepare(source, folder, core, step_mv):
    init = spice_init(source)
    if folder == source or source in folder.parents or folder in source.parents:
        raise StepError(f"{folder}: the copy must lie beside the run {source}")
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    shutil.copy(init, folder / ".spiceinit")
    for name in ("iq.txt", "run.log", "post.log", "lead.log"):
        (folder / name).unlink(missing_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(stepped_cells(cells.read_text(), core, step_mv))

    deck = folder / "run.sp"
    text = deck.read_text().replace(str(source), str(folder))
    # the stepped netlist is only used if the deck reads the copy's own cells.spice
    includes = re.findall(r"^\.include\s+(\S+)", text, re.M | re.I)
    if not any((folder / name.strip("'\"")).resolve() == cells.resolve() for name in includes):
        raise StepError(f"{deck}: no .include of the run's cells.spice")
    deck.write_text(text)
    return deck


def rerun(source, folder, core, step_mv):
    deck = prepare(source, folder, core, step_mv)
    with open(folder / "run.log", "w") as log:
        completed = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
    if completed.returncode != 0 or not (folder / "iq.txt").is_file():
        raise StepError(f"{folder}: ngspice failed (see run.log)")
    return lead(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path,
                        help="folder of a finished iq_nominal run (spec/iq_nominal/CORNER)")
    parser.add_argument("--core", choices=sorted(INSTANCES), default="i")
    parser.add_argument("--step-mv", type=float, default=-1.0)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    source = arguments.run.resolve()
    try:
        if not (source / "cells.spice").is_file() or not (source / "iq.txt").is_file():
            raise StepError(f"{source}: not a finished iq_nominal run")
        base = lead(source)
        stepped = rerun(source, arguments.out.resolve(), arguments.core, arguments.step_mv)
    except (StepError, OSError) as error:
        print(f"bank_supply_step: error: {error}", file=sys.stderr)
        return 1
    print(f"lead {base:.3f} deg; {arguments.core} bank at {arguments.step_mv:+g} mV: {stepped:.3f} deg; "
          f"shift {stepped - base:+.3f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
