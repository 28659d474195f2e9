import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bank_supply_drop as drop  # noqa: E402
import bank_supply_step as step  # noqa: E402

UNIT = 0.15e-3
MIRROR = 0.9e-3
RIGHT = (78.0,)
LEFT = (-78.0,)


def swapped(pattern):
    return [(gate, drop.OTHER[bank]) for gate, bank in pattern]


# resistor model

def test_symmetric_load_on_both_pins_gives_equal_drops():
    drops = drop.solve([(-30.0, 1e-3), (30.0, 1e-3)], drop.PINS)
    assert drops[-30.0] == pytest.approx(drops[30.0], rel=1e-12)
    assert drops[30.0] > 0


@pytest.mark.parametrize("pins, near, far", [(RIGHT, 30.0, -30.0), (LEFT, -30.0, 30.0)])
def test_side_nearer_the_pin_drops_less(pins, near, far):
    drops = drop.solve([(-30.0, 1e-3), (30.0, 1e-3)], pins)
    assert drops[near] < 0.9 * drops[far]


def test_rail_beyond_the_last_tap_is_a_plain_resistor():
    # no current leaves the rail past x = 76, so the two points differ by I R of the Metal2 alone
    drops = drop.solve([(76.0, 0.0), (80.0, 2e-3)], RIGHT)
    assert drops[80.0] - drops[76.0] == pytest.approx(2e-3 * 0.088 * 4 / 1.2, rel=1e-9)


def test_single_load_on_one_tap_pair(monkeypatch):
    monkeypatch.setattr(drop, "TAPS", [40.0])
    near_strap = 0.088 * 38 / 12
    cross_strap = 0.088 * 80 / 12
    cross_rail = 0.088 * 80 / 1.2
    tap = 6.75
    other_way = cross_strap + tap + cross_rail
    at_tap = near_strap + tap * other_way / (tap + other_way)
    drops = drop.solve([(40.0, 1e-3), (60.0, 0.5e-3)], RIGHT)
    assert drops[40.0] == pytest.approx(1.5e-3 * at_tap, rel=1e-9)
    assert drops[60.0] == pytest.approx(1.5e-3 * at_tap + 0.5e-3 * 0.088 * 20 / 1.2, rel=1e-9)


def test_drop_scales_with_current():
    one = drop.solve([(20.0, 1e-3)], RIGHT)[20.0]
    two = drop.solve([(20.0, 2e-3)], RIGHT)[20.0]
    assert two == pytest.approx(2 * one, rel=1e-12)


@pytest.mark.parametrize("name, value", [("SHEET_METAL", -0.088), ("TAP_OHM", 0.0)])
def test_non_positive_resistance_fails(monkeypatch, name, value):
    monkeypatch.setattr(drop, name, value)
    with pytest.raises(drop.ModelError, match="non-positive"):
        drop.solve([(20.0, 1e-3)], drop.PINS)


@pytest.mark.parametrize("pins", [(), (90.0,), (-78.0, 81.5)])
def test_pins_off_the_strap_fail(pins):
    with pytest.raises(drop.ModelError, match="pins"):
        drop.solve([(20.0, 1e-3)], pins)


# bank patterns

def test_both_pins_balance_the_drawn_banks():
    drops = drop.bank_drops(drop.DRAWN, True, 1, UNIT, MIRROR, drop.PINS)
    assert drops["i"] == pytest.approx(drops["q"], rel=1e-12)


@pytest.mark.parametrize("pattern, swap", [(drop.DRAWN, True), (drop.EARLIER, False)])
def test_mirrored_feed_swaps_the_banks(pattern, swap):
    right = drop.bank_drops(pattern, swap, 4, UNIT, MIRROR, RIGHT)
    left = drop.bank_drops(pattern, swap, 4, UNIT, MIRROR, LEFT)
    assert right["i"] != pytest.approx(right["q"], rel=1e-3)
    assert left["i"] == pytest.approx(right["q"], rel=1e-12)
    assert left["q"] == pytest.approx(right["i"], rel=1e-12)


def test_swapped_labels_swap_the_banks():
    drawn = drop.bank_drops(drop.DRAWN, True, 1, UNIT, MIRROR, RIGHT)
    other = drop.bank_drops(swapped(drop.DRAWN), True, 1, UNIT, MIRROR, RIGHT)
    assert (other["i"], other["q"]) == pytest.approx((drawn["q"], drawn["i"]), rel=1e-12)


@pytest.mark.parametrize("pins, near, far", [(RIGHT, "q", "i"), (LEFT, "i", "q")])
def test_earlier_bank_nearer_the_pin_drops_less(pins, near, far):
    drops = drop.bank_drops(drop.EARLIER, False, 1, UNIT, MIRROR, pins)
    assert drops[near] < 0.8 * drops[far]


def test_code_adds_current():
    low = drop.bank_drops(drop.DRAWN, True, 0, UNIT, MIRROR, drop.PINS)
    high = drop.bank_drops(drop.DRAWN, True, 7, UNIT, MIRROR, drop.PINS)
    assert high["i"] > 1.1 * low["i"]


def test_printed_figures(capsys):
    assert drop.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "drawn, both pins: i 1.5905 mV, q 1.5905 mV below vdd, i - q supply +0.00 uV"
    assert lines[1] == "drawn, right pin only: i 2.3188 mV, q 2.3141 mV below vdd, i - q supply -4.68 uV"
    assert lines[2].startswith("earlier, right pin only: i 2.4043 mV, q 1.7782 mV")


@pytest.mark.parametrize("pattern", [
    [(gate, "x" if bank == "q" else bank) for gate, bank in drop.DRAWN],
    [("g3" if gate == "g0" else gate, bank) for gate, bank in drop.DRAWN],
    drop.DRAWN[1:],
    drop.DRAWN + [("vbp", "i")],
    []])
def test_garbled_pattern_fails(pattern):
    with pytest.raises(drop.ModelError, match="pattern"):
        drop.bank_drops(pattern, True, 1, UNIT, MIRROR, drop.PINS)


def test_pattern_without_a_bank_fails():
    with pytest.raises(drop.ModelError, match="no unit of bank q"):
        drop.bank_drops(swapped(drop.EARLIER), False, 1, UNIT, MIRROR, RIGHT)


@pytest.mark.parametrize("code, unit, mirror", [(8, UNIT, MIRROR), (-1, UNIT, MIRROR),
                                                (1, -UNIT, MIRROR), (1, UNIT, -MIRROR)])
def test_bad_code_or_current_fails(code, unit, mirror):
    with pytest.raises(drop.ModelError):
        drop.bank_drops(drop.DRAWN, True, code, unit, mirror, drop.PINS)


@pytest.mark.parametrize("argv", [["--code", "8"], ["--unit-ma", "-0.15"]])
def test_bad_arguments_fail(capsys, argv):
    assert drop.main(argv) == 1
    assert "bank_supply_drop: error" in capsys.readouterr().err


# stepped run folder

BANK = [("xb00", "vbp"), ("xb01", "vbp"), ("xb02", "vbp"), ("xb03", "vbp"), ("xb04", "vbp"),
        ("xb10", "g0"), ("xb20", "g1"), ("xb21", "g1"), ("xb40", "g2"), ("xb41", "g2"),
        ("xb42", "g2"), ("xb43", "g2")]
HALF = "\n".join([".subckt qvco_half op on cp cn top vbp g0 g1 g2 vdd vss",
                  *(f"{name} top {gate} vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6" for name, gate in BANK),
                  "xp1a op on top cm sg13_lv_pmos w=12.5u l=0.3u ng=2",
                  "xn1a op on vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2",
                  ".ends qvco_half"])
CORE = """.subckt qvco_core ip0 in0 qp0 qn0 vbp vmir icur0 icur1 icur2 vdd vss
xcorei ip0 in0 qp0 qn0 vtopi vbp g0 g1 g2 vdd vss qvco_half
xcoreq qp0 qn0 in0 ip0 vtopq vbp g0 g1 g2 vdd vss qvco_half
.ends qvco_core
"""
CELLS = f"* cells\n{HALF}\n\n{CORE}"


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    assert found, f"no subcircuit {name}"
    return found.group(0).splitlines()


def instance_cell(text, instance):
    lines = [line for line in text.splitlines() if line.startswith(instance + " ")]
    assert len(lines) == 1
    return lines[0].split()[-1]


def step_volts(line):
    words = line.split()
    assert words[:4] == ["vstep", "vdd_step", "vdd", "dc"] and words[4].endswith("m"), line
    return float(words[4][:-1]) * 1e-3


@pytest.mark.parametrize("core, stepped, kept", [("i", "xcorei", "xcoreq"), ("q", "xcoreq", "xcorei")])
def test_only_the_chosen_core_is_stepped(core, stepped, kept):
    text = step.stepped_cells(CELLS, core, -1.0)
    assert instance_cell(text, stepped) == "qvco_half_step"
    assert instance_cell(text, kept) == "qvco_half"
    assert subcircuit(text, "qvco_half") == HALF.splitlines()[:-1] + [".ends"]

    copy = subcircuit(text, "qvco_half_step")
    units = [line for line in copy if line.startswith("xb")]
    assert len(units) == 12
    assert all(line.split()[3:5] == ["vdd_step", "vdd_step"] for line in units)
    assert [line.split()[:3] for line in units] == [[name, "top", gate] for name, gate in BANK]
    assert "xp1a op on top cm sg13_lv_pmos w=12.5u l=0.3u ng=2" in copy
    assert copy[0] == ".subckt qvco_half_step op on cp cn top vbp g0 g1 g2 vdd vss"


@pytest.mark.parametrize("millivolts", [-1.0, 2.5, -0.25])
def test_step_sign_and_size(millivolts):
    copy = subcircuit(step.stepped_cells(CELLS, "i", millivolts), "qvco_half_step")
    sources = [line for line in copy if line.startswith("vstep")]
    assert len(sources) == 1
    assert step_volts(sources[0]) == pytest.approx(millivolts * 1e-3, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (CORE, "no subcircuit"),
    (CELLS.replace("xb43 top g2 vdd vdd", "xb43 top g2 vdd nwell"), "without source and bulk"),
    (CELLS.replace("xb43 top g2 vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6\n", ""), "12 bank units"),
    (CELLS.replace("xcorei ", "xcorea "), "one instance xcorei"),
    (CELLS + "xcorei a b c d e f g h i j k qvco_half\n", "one instance xcorei"),
    ("", "no subcircuit")])
def test_garbled_cells_fail(text, message):
    with pytest.raises(step.StepError, match=message):
        step.stepped_cells(text, "i", -1.0)


def test_unknown_core_fails():
    with pytest.raises(step.StepError, match="unknown core"):
        step.stepped_cells(CELLS, "x", -1.0)


def run_folder(tmp_path, deck_include="cells.spice"):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    source = tmp_path / "spec" / "iq_nominal" / "tt"
    source.mkdir(parents=True)
    (source / "cells.spice").write_text(CELLS)
    (source / "run.sp").write_text(f"* run at tt\n.include {deck_include}\nxdut a b qvco_core\n"
                                   f".control\nwrdata {source}/iq.txt v(a)\n.endc\n.end\n")
    for name in ("iq.txt", "run.log", "post.log", "lead.log"):
        (source / name).write_text("old\n")
    return source


@pytest.mark.parametrize("core", ["i", "q"])
def test_copy_holds_the_stepped_netlist(tmp_path, core):
    source = run_folder(tmp_path)
    folder = tmp_path / "step" / core
    deck = step.prepare(source, folder, core, -1.0)
    assert deck == folder / "run.sp"
    assert (folder / "cells.spice").read_text() == step.stepped_cells(CELLS, core, -1.0)
    assert (source / "cells.spice").read_text() == CELLS
    assert f"wrdata {folder}/iq.txt" in deck.read_text() and str(source) not in deck.read_text()
    assert (folder / ".spiceinit").read_text() == "set num_threads=1\n"
    assert not any((folder / name).exists() for name in ("iq.txt", "run.log", "post.log", "lead.log"))


def test_deck_reading_other_cells_fails(tmp_path):
    source = run_folder(tmp_path, deck_include="/elsewhere/cells.spice")
    with pytest.raises(step.StepError, match="include"):
        step.prepare(source, tmp_path / "step", "i", -1.0)


def test_copy_over_the_run_fails(tmp_path):
    source = run_folder(tmp_path)
    for folder in (source, source / "step", source.parent):
        with pytest.raises(step.StepError, match="beside the run"):
            step.prepare(source, folder, "i", -1.0)
    assert (source / "cells.spice").read_text() == CELLS


def test_missing_spiceinit_fails(tmp_path):
    source = run_folder(tmp_path)
    (tmp_path / "spice" / ".spiceinit").unlink()
    with pytest.raises(step.StepError, match="spiceinit"):
        step.prepare(source, tmp_path / "step", "i", -1.0)


def test_netlist_without_the_half_fails_in_the_copy(tmp_path):
    source = run_folder(tmp_path)
    (source / "cells.spice").write_text(CORE)
    with pytest.raises(step.StepError, match="no subcircuit qvco_half"):
        step.prepare(source, tmp_path / "step", "i", -1.0)


@pytest.mark.parametrize("missing", [None, "cells.spice", "iq.txt"])
def test_missing_run_fails(tmp_path, capsys, missing):
    if missing:
        source = run_folder(tmp_path)
        (source / missing).unlink()
    else:
        source = tmp_path / "absent"
    assert step.main([str(source), "--out", str(tmp_path / "step")]) == 1
    assert "not a finished iq_nominal run" in capsys.readouterr().err
    assert not (tmp_path / "step").exists()
