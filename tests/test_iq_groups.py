import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import iq_groups  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/absent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def test_variation_scaled_with_nested_parentheses():
    text = "+ delvto='agauss(0, m_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'"
    held = iq_groups.held_calls(text)
    assert held == "+ delvto='agauss(0, 1e-30*(m_mm/sqrt(m*l*w*1e12)), (mm_ok != 1 ? 0 : 1))'"


def test_gauss_and_agauss_both_held():
    held = iq_groups.held_calls("a='gauss(1, 1, s)' b='agauss(w, dw, s)'")
    assert held == "a='gauss(1, 1e-30*(1), s)' b='agauss(w, 1e-30*(dw), s)'"


def test_unclosed_call_fails():
    with pytest.raises(iq_groups.GroupError, match="unclosed"):
        iq_groups.held_calls("x='agauss(1, 2, (3)'")


def test_wrong_argument_count_fails():
    with pytest.raises(iq_groups.GroupError, match="three arguments"):
        iq_groups.held_calls("x='agauss(1, 2)'")


def test_masked_line_names_the_held_copy():
    text = ".subckt cmlbuf a b\nxrlp vdd outp vss rppd w=2u l=4.8u\nxinpa o g t vss sg13_lv_nmos w=4u l=0.26u\n.ends\n"
    masked = iq_groups.masked(text, Path("cmlbuf.spice"), "bufpair")
    assert "xrlp vdd outp vss rppd_held w=2u" in masked
    assert "xinpa o g t vss sg13_lv_nmos w=4u" in masked


@pytest.mark.parametrize("device", iq_groups.KIT_DEVICES)
def test_every_kit_device_has_a_held_copy(device):
    assert (MODELS / "models").is_dir(), f"{MODELS}: kit models not found (PDK_ROOT)"
    held = iq_groups.held_subckt(device, MODELS / "models")
    assert held.lower().startswith(f".subckt {device}_held")
    assert "1e-30*(" in held


def resistance_of_second(tmp_path, first):
    library = MODELS / "models" / "cornerRES.lib"
    folder = tmp_path / first.replace(" ", "_").replace("=", "")
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {MODELS / 'osdi' / 'r3_cmc.osdi'}\n")
    deck = f"""two rppd, the first one {first}
.lib {library} res_typ_mismatch
.option seed=16
{iq_groups.held_subckt("rppd", MODELS / "models")}
i1 0 a 1m
i2 0 b 1m
x1 a 0 0 {first.split()[0]} w=1u l=2.4u {" ".join(first.split()[1:])}
x2 b 0 0 rppd w=1u l=2.4u
.control
op
print v(b)
.endc
.end
"""
    (folder / "deck.sp").write_text(deck)
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    values = [line.split("=")[1] for line in completed.stdout.splitlines() if line.strip().startswith("v(b)")]
    assert len(values) == 1, completed.stdout
    return float(values[0])


def test_held_copy_keeps_the_next_instance_draw(tmp_path):
    assert (MODELS / "models" / "cornerRES.lib").is_file(), f"{MODELS}: kit models not found (PDK_ROOT)"
    full = resistance_of_second(tmp_path, "rppd")
    held = resistance_of_second(tmp_path, "rppd_held")
    assert held == pytest.approx(full, rel=1e-9)


def test_mm_ok_zero_moves_the_next_instance_draw(tmp_path):
    # the reason for the held copy: ngspice takes no draw for a call with zero sigma
    full = resistance_of_second(tmp_path, "rppd")
    skipped = resistance_of_second(tmp_path, "rppd mm_ok=0")
    assert skipped != pytest.approx(full, rel=1e-6)
