#!/usr/bin/env python3
"""I/Q error with mismatch on one group of devices at a time (outside CI).

Each group gets a copy of the project at one commit, in which every kit device outside the group
is an instance of a held copy of the kit's subcircuit, and the iq bench runs there with the same
samples as the full run.

The held copy is the kit's mismatch subcircuit with every variation argument of its agauss and
gauss calls scaled by 1e-30, so it still takes its random draws. mm_ok=0 would not do: ngspice
skips the draw of a call whose sigma or variation is zero, so every later instance would get
another instance's draw and a group run would not see the full run's values.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COPIED = ["circuit", "benches", "signoff", "tools"]
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rhigh")
HELD = "_held"
KIT_LIBRARIES = {"sg13_lv_nmos": "sg13g2_moslv_mod_mismatch.lib",
                 "sg13_lv_pmos": "sg13g2_moslv_mod_mismatch.lib",
                 "cap_cmim": "capacitors_mod_mismatch.lib",
                 "rppd": "resistors_mod_mismatch.lib",
                 "rhigh": "resistors_mod_mismatch.lib"}
RANDOM_CALL = re.compile(r"\b(a?gauss)\(", re.I)


class GroupError(Exception):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GroupError("PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2/libs.tech/ngspice/models")
    if not folder.is_dir():
        raise GroupError(f"{folder}: no such folder")
    return folder


def arguments_end(text, start):
    """Index of the parenthesis that closes the call whose arguments begin at start, and the
    indices of its top-level commas."""
    depth, commas = 0, []
    for index in range(start, len(text)):
        character = text[index]
        if character == "(":
            depth += 1
        elif character == ")":
            if depth == 0:
                return index, commas
            depth -= 1
        elif character == "," and depth == 0:
            commas.append(index)
    raise GroupError(f"unclosed call at {text[start - 8:start + 40]!r}")


def held_calls(text):
    """Scale the variation (second) argument of every agauss and gauss call by 1e-30."""
    out, position = [], 0
    for match in RANDOM_CALL.finditer(text):
        if match.start() < position:
            raise GroupError("nested random call")
        start = match.end()
        end, commas = arguments_end(text, start)
        if len(commas) != 2:
            raise GroupError(f"expected three arguments in {text[match.start():end + 1]!r}")
        variation = text[commas[0] + 1:commas[1]]
        out.append(text[position:commas[0] + 1] + f" 1e-30*({variation.strip()})")
        position = commas[1]
    out.append(text[position:])
    return "".join(out)


def held_subckt(device, models):
    """The kit's mismatch subcircuit of device, renamed with HELD and with held draws."""
    text = (models / KIT_LIBRARIES[device]).read_text()
    match = re.search(rf"^\.subckt\s+{device}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise GroupError(f"{KIT_LIBRARIES[device]}: no subcircuit {device}")
    body = match.group(0)
    body = re.sub(rf"^(\.subckt\s+){device}\b", rf"\g<1>{device}{HELD}", body, flags=re.I)
    body = re.sub(r"^(\s*\.include\s+)(\S+)", lambda found: found.group(1) + str(models / found.group(2)),
                  body, flags=re.M | re.I)
    held = held_calls(body)
    if held.count("1e-30*(") != len(RANDOM_CALL.findall(body)):
        raise GroupError(f"{device}: not every random call was held")
    return held


def held_library(devices, models):
    return "".join(f"* {device} with its draws held (iq_groups.py)\n{held_subckt(device, models)}\n"
                   for device in devices)


def group_of(path, subckt, instance, device):
    name = path.name
    if device == "cap_cmim":
        return "mim"
    if name == "varbank.spice" and subckt == "varbank_unit" and device == "sg13_lv_nmos":
        return "varactor"
    if name == "varbank.spice" and subckt == "varbank":
        return "vargen"
    if name == "varbank.spice":
        return "varswitch"
    if name == "qvco_core.spice" and subckt == "qvco_half" and instance.startswith("xrc"):
        return "lag"
    if name == "qvco_core.spice" and subckt == "qvco_half" and re.match(r"xc\d", instance):
        return "coupling"
    if name == "qvco_core.spice" and subckt == "qvco_half" and not instance.startswith("xb"):
        return "cross"
    if name == "qvco_core.spice":
        return "bank"
    if name == "cmlbuf.spice" and instance.startswith("xin"):
        return "bufpair"
    if name == "cmlbuf.spice" and instance.startswith("xrl"):
        return "bufload"
    if name == "cmlbuf.spice":
        return "buftail"
    return {"capbank.spice": "capbank", "bias.spice": "bias"}[name]


# groups that hold finer ones
PARTS = {"vargen": "varbias", "varswitch": "varbias", "cross": "pairs", "coupling": "pairs", "lag": "pairs",
         "bufpair": "buffer", "bufload": "buffer", "buftail": "buffer"}

GROUPS = ["varactor", "varbias", "vargen", "varswitch", "mim", "pairs", "cross", "coupling", "lag", "bank", "buffer",
          "bufpair", "bufload", "buftail", "capbank", "bias", "all", "none"]


def masked(text, path, keep):
    lines = []
    subckt = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
        elif words and words[0].lower() == ".ends":
            subckt = None
        elif words and words[0][0].lower() == "x":
            device = next((word for word in words if word in KIT_DEVICES), None)
            group = device and group_of(path, subckt, words[0].lower(), device)
            if device and keep != "all" and (keep == "none" or (group != keep and PARTS.get(group) != keep)):
                line = re.sub(rf"(?<=\s){device}(?=\s|$)", device + HELD, line, count=1)
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(group, folder, revision):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if revision == "worktree":
        for name in COPIED:
            shutil.copytree(ROOT / name, folder / name)
    else:
        archive = subprocess.run(["git", "archive", revision, *COPIED], cwd=ROOT,
                                 capture_output=True, check=True).stdout
        subprocess.run(["tar", "-x", "-C", str(folder)], input=archive, check=True)
    for path in (folder / "circuit").glob("*.spice"):
        path.write_text(masked(path.read_text(), path, group))
    # the top cell carries the held subcircuits, so every bench that includes it finds them
    top = folder / "circuit" / "qvco.spice"
    top.write_text(top.read_text() + "\n" + held_library(KIT_DEVICES, kit_models()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("groups", nargs="+", choices=GROUPS)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=4)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "iq_groups")
    parser.add_argument("--revision", default="HEAD", help="commit whose files are run, or worktree for the files as they stand")
    arguments = parser.parse_args(argv)

    status = 0
    for group in arguments.groups:
        folder = arguments.out / group
        try:
            prepare(group, folder, arguments.revision)
        except (GroupError, OSError, subprocess.CalledProcessError) as error:
            print(f"iq_groups: error: {group}: {error}", file=sys.stderr)
            return 1
        command = ["signoff", "sim", "signoff/qvco.toml", "iq", "--corner", arguments.corner,
                   "--samples", str(arguments.samples), "-j", str(arguments.jobs),
                   "--out", "build/signoff/iq"]
        completed = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / "sim.log").write_text(completed.stdout + completed.stderr)
        for line in completed.stdout.splitlines():
            if re.search(r"\biq\b.*err_deg", line):
                print(f"{group}: {line.strip()}")
        if completed.returncode != 0:
            print(f"{group}: signoff sim exited {completed.returncode}, see {folder / 'sim.log'}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
