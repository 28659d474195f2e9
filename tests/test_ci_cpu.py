import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import ci_cpu  # noqa: E402

ROOT = "/ci/main/build/signoff"
LOG = f"""\
12.0 10.5 0.5 {ROOT}/qvco/spec/iq/slow_sample_1
30.0 20.0 1.0 {ROOT}/qvco/spec/iq/slow_sample_2
8.0 7.0 0.0 {ROOT}/qvco/spec/iq/tt_sample_1
5.0 4.0 1.0 {ROOT}/qvco/spec/pnoise/slow_temp_105/runs/saved
9.0 3.0 0.0 {ROOT}/qvco_core/faults/coupling_direct/spec/core_tank/tt
"""


def write(tmp_path, text):
    path = tmp_path / "ngspice_cpu.log"
    path.write_text(text)
    return path


def test_sums_user_and_system_by_bench_and_corner(tmp_path):
    table = ci_cpu.summarise(ci_cpu.read_log(write(tmp_path, LOG)))
    assert table[("qvco", "iq", "slow")] == [2, 32.0, 30.0]
    assert table[("qvco", "iq", "tt")] == [1, 7.0, 8.0]
    assert table[("qvco", "pnoise", "slow_temp_105")] == [1, 5.0, 5.0]
    assert table[("qvco_core", "fault coupling_direct", "")] == [1, 3.0, 9.0]


def test_total_printed(tmp_path, capsys):
    assert ci_cpu.main([str(write(tmp_path, LOG))]) == 0
    out = capsys.readouterr().out
    assert "ci_cpu_seconds = 47" in out.splitlines()
    assert "| qvco | iq | slow | 2 | 32 | 30 |" in out


def test_order_does_not_matter(tmp_path):
    lines = LOG.splitlines()
    forward = ci_cpu.summarise(ci_cpu.read_log(write(tmp_path, "\n".join(lines))))
    backward = ci_cpu.summarise(ci_cpu.read_log(write(tmp_path, "\n".join(reversed(lines)))))
    assert forward == backward


def test_folder_outside_signoff():
    assert ci_cpu.place("/tmp/elsewhere") == ("other", "", "")


def test_folder_with_spaces(tmp_path):
    runs = ci_cpu.read_log(write(tmp_path, f"1 1 0 /a b/build/signoff/qvco/spec/osc/fast\n"))
    assert ci_cpu.place(runs[0][2]) == ("qvco", "osc", "fast")


@pytest.mark.parametrize("text", ["1.0 2.0 /x/build/signoff/qvco/spec/osc/tt\n",
                                  "1.0 two 0.0 /x/build/signoff/qvco/spec/osc/tt\n",
                                  "Command exited with non-zero status 1\n", "", "\n\n"])
def test_garbled_or_empty_log_fails(tmp_path, text):
    with pytest.raises(ci_cpu.LogError):
        ci_cpu.read_log(write(tmp_path, text))


def test_note_of_a_failed_run_is_passed_over(tmp_path):
    text = "Command exited with non-zero status 1\n2.0 1.5 0.5 /x/build/signoff/qvco/spec/osc/tt\n"
    assert ci_cpu.read_log(write(tmp_path, text)) == [(2.0, 2.0, "/x/build/signoff/qvco/spec/osc/tt")]


def test_missing_log_fails(tmp_path, capsys):
    assert ci_cpu.main([str(tmp_path / "none.log")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_readme_block_replaced(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{ci_cpu.BEGIN}\nold\n{ci_cpu.END}\nafter\n")
    assert ci_cpu.main([str(write(tmp_path, LOG)), "--run", "run X", "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "old" not in text and "ngspice CPU time of run X: 47 s" in text
    assert text.startswith("before\n") and text.endswith("after\n")


def test_readme_without_block_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no block\n")
    assert ci_cpu.main([str(write(tmp_path, LOG)), "--readme", str(readme)]) == 1
