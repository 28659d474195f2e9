import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import model_points  # noqa: E402
import model_records  # noqa: E402

VTUNES = [0.2, 0.3, 0.9, 1.0]
FREQUENCIES = [2.20e9, 2.22e9, 2.42e9, 2.43e9]


def synthetic_run(path, vtunes, frequencies, vtune_offset=0.0):
    """A record whose frequency and VTUNE follow the schedule, with continuous phase."""
    starts, stop, vtune_pwl, _ = model_points.schedule(vtunes, frequencies)
    time = np.arange(0, stop, 2e-12)
    frequency = np.full_like(time, frequencies[0])
    vtune = np.full_like(time, vtunes[0])
    for index in range(1, len(vtunes)):
        change = starts[index - 1][1] + 0.2e-9
        frequency[time >= change] = frequencies[index]
        vtune[time >= change] = vtunes[index]
    phase = 2 * np.pi * np.cumsum(frequency) * 2e-12
    data = np.column_stack((time, np.sin(phase), np.sin(phase - np.pi / 2), vtune + vtune_offset))
    np.savetxt(path, data, header="time i q vtune", comments="")
    return starts


# points schedule

def test_schedule_keeps_reading_clear_of_the_steps_and_presets():
    starts, stop, vtune_pwl, preset_pwl = model_points.schedule(VTUNES, FREQUENCIES)
    assert len(starts) == 4
    steps = vtune_pwl[2::4]
    for (start, end), step in zip(starts, steps + [stop]):
        assert start < end < step + 1e-12
    presets = list(zip(preset_pwl[0::2], preset_pwl[1::2]))
    for start, end in starts:
        active = [level for time, level in presets if start <= time <= end]
        assert all(level == 0.0 for level in active)
    assert vtune_pwl[1] == VTUNES[0] and vtune_pwl[-1] == VTUNES[-1]


def test_read_points_gives_the_frequency_of_each_point(tmp_path):
    starts = synthetic_run(tmp_path / "points.txt", VTUNES, FREQUENCIES)
    points = model_points.read_points(tmp_path / "points.txt", VTUNES, starts)
    for point, expected in zip(points, FREQUENCIES):
        assert point.frequency == pytest.approx(expected, rel=1e-4)
        assert abs(point.drift_pct) < 0.01


def test_read_points_fails_on_a_wrong_vtune(tmp_path):
    starts = synthetic_run(tmp_path / "points.txt", VTUNES, FREQUENCIES, vtune_offset=0.01)
    with pytest.raises(model_points.waveform.WaveformError, match="VTUNE reads"):
        model_points.read_points(tmp_path / "points.txt", VTUNES, starts)


def test_read_points_fails_on_a_short_record(tmp_path):
    starts = synthetic_run(tmp_path / "points.txt", VTUNES, FREQUENCIES)
    data = np.loadtxt(tmp_path / "points.txt", skiprows=1)
    np.savetxt(tmp_path / "short.txt", data[data[:, 0] < starts[-1][0] + 1e-9],
               header="time i q vtune", comments="")
    with pytest.raises(model_points.waveform.WaveformError, match="crossings"):
        model_points.read_points(tmp_path / "short.txt", VTUNES, starts)


# frozen codes

def codes_text(bands=range(16)):
    lines = [f"band {band} var {band % 8} icur {1 + band // 4} kvco_mhz_v 300.0 f03_hz 2.3e9 "
             f"f09_hz 2.5e9" for band in bands]
    return "\n".join(lines + ["link 2300000000 band 12 vtune_est 0.5"]) + "\n"


def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(codes_text())
    codes = model_records.read_codes(path)
    assert codes[0] == (0, 1) and codes[15] == (7, 4)


def test_read_codes_fails_on_a_missing_band(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(codes_text(range(15)))
    with pytest.raises(model_records.RecordError, match="no code for BAND 15"):
        model_records.read_codes(path)


def test_read_codes_fails_on_a_garbled_line(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(codes_text() + "band 3 varx 2\n")
    with pytest.raises(model_records.RecordError, match="unparsed line"):
        model_records.read_codes(path)


def test_read_codes_fails_on_a_repeated_band(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(codes_text() + codes_text(range(3, 4)))
    with pytest.raises(model_records.RecordError, match="BAND 3 appears twice"):
        model_records.read_codes(path)


def test_point_frequencies():
    text = ("point 0 freq_hz 2.583889279e+09 amp_v 0.575049\n"
            "point 1 freq_hz 2.604243198e+09 amp_v 0.579579\n"
            "points_tb.sv:56: $finish called at 24000000 (1fs)\n")
    assert model_records.point_frequencies(text, 2) == [2.583889279e9, 2.604243198e9]
    with pytest.raises(model_records.RecordError, match="2 frequencies for 3 points"):
        model_records.point_frequencies(text, 3)


# records

def test_records_need_a_model_run(tmp_path):
    with pytest.raises(model_records.RecordError, match="no model bench run"):
        model_records.corner_runs(tmp_path)


def test_records_need_the_fitted_parameters(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "condition.txt").write_text("tt 1.2 27\n")
    with pytest.raises(model_records.RecordError, match="params.txt"):
        model_records.corner_runs(tmp_path)


def test_records_need_an_icur_table(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("corner tt\ninductance_h 3.8e-9\n")
    with pytest.raises(model_records.RecordError, match="icur_table"):
        model_records.icur_table(path)
