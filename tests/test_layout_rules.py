import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
LUB = ROOT / "layout" / "rule_lub.py"
WIDE = ROOT / "layout" / "rule_wide.py"
RENDER = ROOT / "layout" / "render.py"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

LIMIT = 20.0
LAYER_NAMES = ["m1", "m2", "m3", "m4", "m5", "tm2"]

# quarter turns that put the first shape left, right, below and above the second
SIDES = {"left": 0, "right": 2, "below": 1, "above": 3}


def write_gds(path, shapes, rotation=0, top="qvco_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    turn = db.DTrans(rotation, False, 0, 0)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(turn * db.DBox(*box))
    layout.write(str(path))
    return path


def run(script, gds, *arguments):
    return subprocess.run([sys.executable, str(script), str(gds), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result, script_name):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{script_name}: ")


# latch-up: N+ outside the well and its ties

def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def lub_max(tmp_path, shapes, rotation=0):
    return figures(run(LUB, write_gds(tmp_path / "lub.gds", shapes, rotation)))["lub_max_um"]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("distance", [19.9, 20.1])
def test_lub_straight(tmp_path, side, distance):
    shapes = tie(0, 0, 1, 1) + nplus(3, 0, 1 + distance, 1)
    measured = lub_max(tmp_path, shapes, SIDES[side])
    assert measured == pytest.approx(distance, abs=0.005)
    assert (measured <= LIMIT) == (distance < LIMIT)


@pytest.mark.parametrize("distance", [19.9, 20.1])
def test_lub_diagonal(tmp_path, distance):
    # the far corner sits at 3-4-5 offsets, where an octagon grow would read short
    shapes = tie(0, 0, 1, 1) + nplus(5, 5, 1 + 0.6 * distance, 1 + 0.8 * distance)
    measured = lub_max(tmp_path, shapes)
    assert measured == pytest.approx(distance, abs=0.005)
    assert (measured <= LIMIT) == (distance < LIMIT)


@pytest.mark.parametrize("distance", [19.9, 20.1])
def test_lub_between_ties(tmp_path, distance):
    far = 1 + 2 * distance
    shapes = tie(0, 0, 1, 1) + nplus(1, 0, far, 1) + tie(far, 0, far + 1, 1)
    measured = lub_max(tmp_path, shapes)
    assert measured == pytest.approx(distance, abs=0.005)
    assert (measured <= LIMIT) == (distance < LIMIT)


def test_lub_derived_layers(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(3, 0, 10, 1)
    shapes += tie(11, 0, 12, 1) + [(NWELL, (10.5, -1, 12.5, 2))]
    shapes += nplus(50, 0, 60, 1) + [(NWELL, (49, -1, 61, 2))]
    shapes += nplus(0, 50, 10, 51) + [(NSD_BLOCK, (-1, 49, 11, 52))]
    assert lub_max(tmp_path, shapes) == pytest.approx(9.0, abs=0.005)


def test_lub_hierarchy(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("qvco_core")
    child = layout.create_cell("ptap")
    for layer, box in tie(0, 0, 1, 1):
        child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(30, 0))))
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 25, 1))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    assert figures(run(LUB, path))["lub_max_um"] == pytest.approx(30.0, abs=0.005)


def test_lub_no_nplus(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(5, 0, 10, 1) + [(NWELL, (4, -1, 11, 2))]
    assert_fails(run(LUB, write_gds(tmp_path / "lub.gds", shapes)), "rule_lub")


def test_lub_no_tie(tmp_path):
    shapes = nplus(5, 0, 10, 1) + tie(20, 0, 21, 1) + [(NWELL, (19, -1, 22, 2))]
    assert_fails(run(LUB, write_gds(tmp_path / "lub.gds", shapes)), "rule_lub")


# wide-line spacing

def wide_counts(tmp_path, shapes, rotation=0):
    values = figures(run(WIDE, write_gds(tmp_path / "wide.gds", shapes, rotation)))
    assert sorted(values) == sorted(f"wide_{name}_violations" for name in LAYER_NAMES)
    return {name: values[f"wide_{name}_violations"] for name in LAYER_NAMES}


def pair(layer, width, space, run_length=5.0, other_width=0.2, other_run=None):
    """A line of this width and, to its right, a second line at this space."""
    other_run = run_length if other_run is None else other_run
    return [(layer, (0, 0, width, run_length)),
            (layer, (width + space, 0, width + space + other_width, other_run))]


def only(counts, name, expected):
    return counts == {other: (expected if other == name else 0) for other in LAYER_NAMES}


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("space, expected", [(0.22, 0), (0.21, 1)])
def test_wide_metal1(tmp_path, side, space, expected):
    counts = wide_counts(tmp_path, pair(METAL1, 0.31, space), SIDES[side])
    assert only(counts, "m1", expected)


def test_wide_metal1_narrow_line(tmp_path):
    assert only(wide_counts(tmp_path, pair(METAL1, 0.29, 0.21)), "m1", 0)


@pytest.mark.parametrize("run_length, expected", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_wide_metal1_run(tmp_path, run_length, expected):
    counts = wide_counts(tmp_path, pair(METAL1, 0.31, 0.21, other_run=run_length))
    assert only(counts, "m1", expected)


def test_wide_metal1_two_wide_lines(tmp_path):
    counts = wide_counts(tmp_path, pair(METAL1, 0.31, 0.2, other_width=0.31))
    assert only(counts, "m1", 1)


def test_wide_metal1_notch(tmp_path):
    shapes = [(METAL1, (0, 0, 1, 5)), (METAL1, (0, 5, 2.2, 6)), (METAL1, (1.2, 0, 2.2, 5))]
    assert only(wide_counts(tmp_path, shapes), "m1", 1)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("space, expected", [(0.24, 0), (0.23, 1)])
def test_wide_metal2(tmp_path, side, space, expected):
    counts = wide_counts(tmp_path, pair(METAL2, 0.4, space), SIDES[side])
    assert only(counts, "m2", expected)


def test_wide_metal2_narrow_line(tmp_path):
    assert only(wide_counts(tmp_path, pair(METAL2, 0.39, 0.23)), "m2", 0)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("width, run_length, space, expected", [
    (10.5, 12.0, 0.6, 0),
    (10.5, 12.0, 0.59, 1),
    (10.5, 9.0, 0.5, 0),
    (10.5, 10.0, 0.5, 0),
    (9.5, 12.0, 0.5, 0),
    (10.0, 12.0, 0.5, 0),
])
def test_wide_metal3_ten(tmp_path, side, width, run_length, space, expected):
    shapes = pair(METAL3, width, space, run_length=20.0, other_width=1.0, other_run=run_length)
    assert only(wide_counts(tmp_path, shapes, SIDES[side]), "m3", expected)


def test_wide_metal1_ten(tmp_path):
    shapes = pair(METAL1, 10.5, 0.5, run_length=20.0, other_width=1.0, other_run=12.0)
    assert only(wide_counts(tmp_path, shapes), "m1", 1)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("width, run_length, space, expected", [
    (5.5, 60.0, 5.0, 0),
    (5.5, 60.0, 4.9, 1),
    (5.5, 49.0, 4.9, 0),
    (5.0, 60.0, 4.9, 0),
])
def test_wide_topmetal2(tmp_path, side, width, run_length, space, expected):
    shapes = pair(TOPMETAL2, width, space, run_length=80.0, other_width=2.0, other_run=run_length)
    assert only(wide_counts(tmp_path, shapes, SIDES[side]), "tm2", expected)


def test_wide_no_metal(tmp_path):
    assert_fails(run(WIDE, write_gds(tmp_path / "wide.gds", tie(0, 0, 1, 1))), "rule_wide")


# inputs that stop both scripts

@pytest.mark.parametrize("script", [LUB, WIDE])
def test_missing_gds(tmp_path, script):
    assert_fails(run(script, tmp_path / "absent.gds"), script.stem)


@pytest.mark.parametrize("script", [LUB, WIDE])
def test_unreadable_gds(tmp_path, script):
    path = write_gds(tmp_path / "whole.gds", tie(0, 0, 1, 1) + nplus(3, 0, 10, 1) + pair(METAL1, 0.31, 0.21))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:200])
    assert_fails(run(script, cut), script.stem)
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    assert_fails(run(script, text), script.stem)


@pytest.mark.parametrize("script", [LUB, WIDE])
def test_missing_top_cell(tmp_path, script):
    shapes = tie(0, 0, 1, 1) + nplus(3, 0, 10, 1) + pair(METAL1, 0.31, 0.21)
    path = write_gds(tmp_path / "other.gds", shapes, top="other")
    assert_fails(run(script, path), script.stem)
    assert figures(run(script, path, "other"))


# layout picture

def test_render(tmp_path):
    shapes = [(NWELL, (0, 0, 40, 20)), (ACTIV, (2, 2, 8, 8)), ((5, 0), (4, 1, 5, 9))]
    shapes += pair(METAL1, 0.31, 0.5, run_length=30.0) + [(TOPMETAL2, (20, 0, 30, 30))]
    gds = write_gds(tmp_path / "picture.gds", shapes)
    png = tmp_path / "picture.png"
    result = run(RENDER, gds, str(png))
    assert result.returncode == 0, result.stderr
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert width == 900 and height > 200
    assert len(data) < 200_000


def test_render_missing_gds(tmp_path):
    png = tmp_path / "picture.png"
    result = run(RENDER, tmp_path / "absent.gds", str(png))
    assert result.returncode != 0 and not png.exists()


# port labels against the simulated subcircuit

def labelled_gds(path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("qvco_core")
    label = layout.layer(8, 25)
    shapes = tie(0, 0, 1, 1) + nplus(3, 0, 5, 1) + [(METAL1, (0, 5, 20, 6))]
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for number, name in enumerate(names):
        cell.shapes(label).insert(db.DText(name, db.DTrans(db.DVector(number + 0.5, 5.5))))
    layout.write(str(path))
    return path


def subcircuit(path, ports):
    path.write_text(f"* extracted\n.subckt qvco_core {' '.join(ports[:2])}\n+ {' '.join(ports[2:])}\n"
                    "r1 a b 1\n.ends qvco_core\n")
    return path


@pytest.mark.parametrize("script, name", [(LUB, "rule_lub"), (WIDE, "rule_wide")])
def test_ports_all_labelled(tmp_path, script, name):
    gds = labelled_gds(tmp_path / "ports.gds", ["VDD", "vss", "ip0"])
    netlist = subcircuit(tmp_path / "core.spice", ["ip0", "vdd", "vss"])
    assert figures(run(script, gds, "--netlist", str(netlist)))


@pytest.mark.parametrize("script, name", [(LUB, "rule_lub"), (WIDE, "rule_wide")])
def test_ports_label_missing(tmp_path, script, name):
    gds = labelled_gds(tmp_path / "ports.gds", ["vdd", "vss"])
    netlist = subcircuit(tmp_path / "core.spice", ["ip0", "vdd", "vss"])
    assert_fails(run(script, gds, "--netlist", str(netlist)), name)


@pytest.mark.parametrize("script, name", [(LUB, "rule_lub"), (WIDE, "rule_wide")])
def test_ports_netlist_of_another_cell(tmp_path, script, name):
    gds = labelled_gds(tmp_path / "ports.gds", ["vdd", "vss", "ip0"])
    netlist = tmp_path / "bias.spice"
    netlist.write_text(".subckt bias vdd vss\n.ends bias\n")
    assert_fails(run(script, gds, "--netlist", str(netlist)), name)


@pytest.mark.parametrize("script, name", [(LUB, "rule_lub"), (WIDE, "rule_wide")])
def test_ports_netlist_missing(tmp_path, script, name):
    gds = labelled_gds(tmp_path / "ports.gds", ["vdd", "vss", "ip0"])
    assert_fails(run(script, gds, "--netlist", str(tmp_path / "none.spice")), name)
