import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import waveform

TOOLS = Path(__file__).resolve().parent.parent / "tools"
CASES = Path(__file__).resolve().parent / "cases"

FREQUENCY = 2.45e9
AMPLITUDE = 0.35
STEP = 2e-12
LENGTH = 40e-9


def write_record(path, time, signals, header=True, single_scale=True):
    names = ["v(ip)-v(in)", "v(qp)-v(qn)", "v(x)"][:len(signals)]
    columns, labels = [], []
    for name, signal in zip(names, signals):
        if not single_scale or not columns:
            columns.append(time)
            labels.append("time")
        columns.append(signal)
        labels.append(name)
    with open(path, "w") as handle:
        if header:
            handle.write(" " + " ".join(f"{label:<15}" for label in labels) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + " \n")
    return path


def quadrature(lead_deg, frequency=FREQUENCY, amplitude_i=AMPLITUDE, amplitude_q=AMPLITUDE):
    time = np.arange(0, LENGTH, STEP)
    phase = 2 * math.pi * frequency * time
    signal_i = amplitude_i * np.sin(phase + 0.3)
    signal_q = amplitude_q * np.sin(phase + 0.3 - math.radians(lead_deg))
    return time, signal_i, signal_q


# a tanh-shaped wave whose offset moves both crossings by shift_deg, the rising one earlier
SHARPNESS = 3.0


def square_wave(phase, shift_deg=0.0, amplitude=AMPLITUDE):
    offset = np.tanh(SHARPNESS * np.sin(np.radians(shift_deg)))
    return amplitude * (np.tanh(SHARPNESS * np.sin(phase)) + offset) / math.tanh(SHARPNESS)


def offset_quadrature(lead_deg, shift_i=0.0, shift_q=0.0, time=None):
    if time is None:
        time = np.arange(0, LENGTH, STEP)
    phase = 2 * math.pi * FREQUENCY * time + 0.3
    return time, square_wave(phase, shift_i), square_wave(phase - np.radians(lead_deg), shift_q)


def uneven_time():
    steps = np.random.default_rng(7).uniform(0.5e-12, 4e-12, 30000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < LENGTH]


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(TOOLS / "waveform.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


# known answers

@pytest.mark.parametrize("lead", [90.0, -90.0, 45.0, 179.0])
def test_known_lead_frequency_and_swing(lead):
    time, signal_i, signal_q = quadrature(lead, amplitude_q=0.2)
    result = waveform.measure_osc(time, signal_i, signal_q)
    assert result.lead_deg == pytest.approx(lead, abs=0.01)
    assert result.frequency == pytest.approx(FREQUENCY, rel=1e-5)
    assert result.vpp_i == pytest.approx(2 * AMPLITUDE, rel=1e-3)
    assert result.vpp_q == pytest.approx(0.4, rel=1e-3)
    assert abs(result.window_delta_deg) < 0.001
    assert not result.void


def test_swapped_iq_gives_opposite_sign():
    time, signal_i, signal_q = quadrature(90.0)
    wanted = waveform.measure_osc(time, signal_i, signal_q)
    swapped = waveform.measure_osc(time, signal_q, signal_i)
    assert wanted.lead_deg == pytest.approx(90.0, abs=0.01)
    assert swapped.lead_deg == pytest.approx(-90.0, abs=0.01)


def test_half_turn_stays_in_range():
    time, signal_i, signal_q = quadrature(180.0)
    result = waveform.measure_osc(time, signal_i, signal_q)
    assert -180.0 < result.lead_deg <= 180.0
    assert abs(result.lead_deg) == pytest.approx(180.0, abs=0.01)
    assert abs(result.window_delta_deg) < 0.001


@pytest.mark.parametrize("angle, wrapped", [
    (-180.0, 180.0), (180.0, 180.0), (540.0, 180.0), (270.0, -90.0), (-270.0, 90.0), (90.0, 90.0)])
def test_wrap(angle, wrapped):
    assert waveform.wrap_deg(angle) == pytest.approx(wrapped)


def test_windows_start_20ns_apart():
    time, signal_i, signal_q = quadrature(90.0)
    early, late = waveform.measure_osc(time, signal_i, signal_q).windows
    period = 1 / FREQUENCY
    assert 20e-9 - 1e-15 <= late.start - early.start < 20e-9 + period
    assert late.stop - late.start == pytest.approx(10 * period, rel=1e-6)
    assert late.stop == pytest.approx(time[-1], abs=period)


@pytest.mark.parametrize("header", [True, False])
@pytest.mark.parametrize("single_scale", [True, False])
def test_cli_osc_formats(tmp_path, header, single_scale):
    time, signal_i, signal_q = quadrature(90.0)
    path = write_record(tmp_path / "osc.txt", time, [signal_i, signal_q], header, single_scale)
    completed = run_cli("osc", path)
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert list(values) == ["iq_lead_deg", "f_ghz", "vpp_i", "vpp_q", "lead_drift_deg",
                            "iq_error_deg", "iq_error_rise_deg", "iq_error_fall_deg",
                            "iq_error_fund_deg"]
    assert values["iq_lead_deg"] == pytest.approx(90.0, abs=0.01)
    assert values["f_ghz"] == pytest.approx(2.45, rel=1e-5)
    assert values["vpp_i"] == pytest.approx(0.7, rel=1e-3)


def test_cli_prefix(tmp_path):
    time, signal_i, signal_q = quadrature(-90.0)
    path = write_record(tmp_path / "osc.txt", time, [signal_i, signal_q])
    values = figures(run_cli("osc", path, "--prefix", "band0").stdout)
    assert values["band0_iq_lead_deg"] == pytest.approx(-90.0, abs=0.01)


def test_cli_rename_and_only(tmp_path):
    time, signal_i, signal_q = quadrature(90.0, frequency=2.2e9)
    path = write_record(tmp_path / "osc.txt", time, [signal_i, signal_q])
    completed = run_cli("osc", path, "--only", "f_ghz", "--rename", "f_ghz=f_lowest_ghz")
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert list(values) == ["f_lowest_ghz"]
    assert values["f_lowest_ghz"] == pytest.approx(2.2, rel=1e-5)


@pytest.mark.parametrize("option", [["--rename", "f_ghz"], ["--rename", "f_mhz=x"], ["--only", "f_mhz"]])
def test_cli_bad_selection_fails(tmp_path, option):
    time, signal_i, signal_q = quadrature(90.0)
    path = write_record(tmp_path / "osc.txt", time, [signal_i, signal_q])
    completed = run_cli("osc", path, *option)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert "waveform: error" in completed.stderr


# both edges and the fundamentals

@pytest.mark.parametrize("lead, shift_i, shift_q, rise, fall", [
    (90.0, 2.0, 0.0, 92.0, 88.0),
    (90.0, 0.0, 2.0, 88.0, 92.0),
    (90.0, -1.5, 0.0, 88.5, 91.5),
    (-90.0, 2.0, 0.0, -88.0, -92.0),
])
def test_duty_offset_splits_the_edges(lead, shift_i, shift_q, rise, fall):
    time, signal_i, signal_q = offset_quadrature(lead, shift_i, shift_q)
    result = waveform.measure_osc(time, signal_i, signal_q)
    assert result.lead_rise_deg == pytest.approx(rise, abs=0.02)
    assert result.lead_fall_deg == pytest.approx(fall, abs=0.02)
    assert result.lead_fund_deg == pytest.approx(lead, abs=0.01)
    assert result.frequency == pytest.approx(FREQUENCY, rel=1e-5)
    assert abs(result.window_delta_deg) < 0.001


@pytest.mark.parametrize("lead, shift_i, shift_q, judged, worse", [
    (91.0, 2.0, 0.0, 93.0, "rise"),
    (89.0, 2.0, 0.0, 87.0, "fall"),
    (91.0, 0.0, 2.0, 93.0, "fall"),
    (89.0, 0.0, 2.0, 87.0, "rise"),
])
def test_worse_edge_is_judged(tmp_path, lead, shift_i, shift_q, judged, worse):
    time, signal_i, signal_q = offset_quadrature(lead, shift_i, shift_q)
    result = waveform.measure_osc(time, signal_i, signal_q)
    assert result.lead_deg == pytest.approx(judged, abs=0.02)

    path = write_record(tmp_path / "osc.txt", time, [signal_i, signal_q])
    completed = run_cli("osc", path)
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert values["iq_lead_deg"] == pytest.approx(judged, abs=0.02)
    assert values["iq_error_deg"] == pytest.approx(3.0, abs=0.02)
    assert values[f"iq_error_{worse}_deg"] == pytest.approx(3.0, abs=0.02)
    other = "fall" if worse == "rise" else "rise"
    assert values[f"iq_error_{other}_deg"] == pytest.approx(1.0, abs=0.02)
    assert values["iq_error_fund_deg"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("lead", [90.0, 87.3, -45.0])
@pytest.mark.parametrize("even", [True, False])
def test_fundamentals_match_edges_on_a_sine(lead, even):
    time = np.arange(0, LENGTH, STEP) if even else uneven_time()
    phase = 2 * math.pi * FREQUENCY * time + 0.3
    signal_i = AMPLITUDE * np.sin(phase)
    signal_q = 0.2 * np.sin(phase - math.radians(lead))
    result = waveform.measure_osc(time, signal_i, signal_q)
    assert result.lead_fund_deg == pytest.approx(lead, abs=0.001)
    assert result.lead_rise_deg == pytest.approx(result.lead_fund_deg, abs=0.005)
    assert result.lead_fall_deg == pytest.approx(result.lead_fund_deg, abs=0.005)


def test_fundamentals_ignore_offset_on_uneven_steps():
    time, signal_i, signal_q = offset_quadrature(88.0, 0.0, -2.5, uneven_time())
    result = waveform.measure_osc(time, signal_i, signal_q)
    assert result.lead_fund_deg == pytest.approx(88.0, abs=0.01)
    assert result.lead_rise_deg == pytest.approx(90.5, abs=0.02)
    assert result.lead_fall_deg == pytest.approx(85.5, abs=0.02)
    assert result.lead_deg == pytest.approx(85.5, abs=0.02)


def test_cli_selects_edge_figures(tmp_path):
    time, signal_i, signal_q = offset_quadrature(90.0, 0.0, 1.0)
    path = write_record(tmp_path / "osc.txt", time, [signal_i, signal_q])
    completed = run_cli("osc", path, "--only", "iq_error_fall_deg", "--only", "iq_error_fund_deg",
                        "--rename", "iq_error_fall_deg=fall_deg")
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert list(values) == ["fall_deg", "iq_error_fund_deg"]
    assert values["fall_deg"] == pytest.approx(1.0, abs=0.02)
    assert values["iq_error_fund_deg"] == pytest.approx(0.0, abs=0.01)


def test_flat_q_fails(tmp_path):
    time, signal_i, _ = offset_quadrature(90.0)
    path = write_record(tmp_path / "osc.txt", time, [signal_i, np.full_like(time, 0.2)])
    completed = run_cli("osc", path)
    assert completed.returncode == 1
    assert "crossing of Q" in completed.stderr
    assert completed.stdout == ""


# void runs

def test_drifting_phase_is_void(tmp_path):
    time, signal_i, _ = quadrature(90.0)
    phase = 2 * math.pi * FREQUENCY * time + 0.3
    drift = math.radians(0.2) * time / LENGTH
    signal_q = AMPLITUDE * np.sin(phase - math.pi / 2 - drift)
    result = waveform.measure_osc(time, signal_i, signal_q)
    assert result.void
    assert abs(result.window_delta_deg) == pytest.approx(0.1, abs=0.01)

    path = write_record(tmp_path / "osc.txt", time, [signal_i, signal_q])
    completed = run_cli("osc", path)
    assert completed.returncode != 0
    assert "void" in completed.stderr
    assert completed.stdout == ""


def test_chirp_is_void():
    time = np.arange(0, LENGTH, STEP)
    frequency = FREQUENCY * (1 + 0.01 * time / LENGTH)
    phase = 2 * math.pi * np.cumsum(frequency) * STEP
    signal_i = np.sin(phase)
    # Q delayed by a fixed quarter of the first period, so the angle grows with frequency
    signal_q = np.sin(phase - 2 * math.pi * frequency / (4 * FREQUENCY))
    assert waveform.measure_osc(time, signal_i, signal_q).void


def test_small_drift_is_not_void():
    time, signal_i, _ = quadrature(90.0)
    phase = 2 * math.pi * FREQUENCY * time + 0.3
    drift = math.radians(0.04) * time / LENGTH
    signal_q = AMPLITUDE * np.sin(phase - math.pi / 2 - drift)
    assert not waveform.measure_osc(time, signal_i, signal_q).void


def edge_drift_record(shift_rate):
    # the tanks' lead rises by 0.03 deg and I's duty-cycle shift by shift_rate every 20 ns
    time = np.arange(0, LENGTH, STEP)
    phase = 2 * math.pi * FREQUENCY * time + 0.3
    lead = 90.0 + 0.03 * time / 20e-9
    signal_i = square_wave(phase, shift_rate * time / 20e-9)
    signal_q = square_wave(phase - np.radians(lead))
    return time, signal_i, signal_q


@pytest.mark.parametrize("shift_rate, change", [(0.04, 0.07), (-0.04, 0.07), (0.01, 0.04),
                                                (-0.01, 0.04)])
def test_drift_takes_the_larger_edge_change(tmp_path, shift_rate, change):
    time, signal_i, signal_q = edge_drift_record(shift_rate)
    result = waveform.measure_osc(time, signal_i, signal_q)
    assert result.window_delta_deg == pytest.approx(change, abs=0.003)
    assert result.void == (change > waveform.VOID_LIMIT_DEG)

    path = write_record(tmp_path / "osc.txt", time, [signal_i, signal_q])
    completed = run_cli("osc", path, "--keep-void")
    assert completed.returncode == 0, completed.stderr
    assert figures(completed.stdout)["lead_drift_deg"] == pytest.approx(change, abs=0.003)
    if result.void:
        voided = run_cli("osc", path)
        assert voided.returncode == 2
        assert "void" in voided.stderr
        assert voided.stdout == ""


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such file"):
        waveform.read_wrdata(tmp_path / "absent.txt")
    completed = run_cli("osc", tmp_path / "absent.txt")
    assert completed.returncode != 0
    assert "no such file" in completed.stderr
    assert completed.stdout == ""


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(waveform.WaveformError, match="no data rows"):
        waveform.read_wrdata(path)
    path.write_text(" time v(a)\n")
    with pytest.raises(waveform.WaveformError, match="no data rows"):
        waveform.read_wrdata(path)


def test_garbled_row_fails(tmp_path):
    path = CASES / "garbled_osc.txt"
    with pytest.raises(waveform.WaveformError, match="non-numeric row"):
        waveform.read_wrdata(path)
    completed = run_cli("osc", path)
    assert completed.returncode != 0
    assert "non-numeric row" in completed.stderr
    assert completed.stdout == ""


def test_wrongly_sized_row_fails(tmp_path):
    time, signal_i, signal_q = quadrature(90.0)
    path = write_record(tmp_path / "osc.txt", time, [signal_i, signal_q])
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError, match="columns"):
        waveform.read_wrdata(path)


def test_non_finite_value_fails(tmp_path):
    time, signal_i, signal_q = quadrature(90.0)
    signal_q[50] = math.nan
    path = write_record(tmp_path / "osc.txt", time, [signal_i, signal_q])
    with pytest.raises(waveform.WaveformError, match="non-finite"):
        waveform.read_wrdata(path)


def test_too_few_crossings_fails(tmp_path):
    time, signal_i, signal_q = quadrature(90.0)
    short = time < 3e-9
    with pytest.raises(waveform.WaveformError, match="too few"):
        waveform.measure_osc(time[short], signal_i[short], signal_q[short])

    path = write_record(tmp_path / "flat.txt", time, [np.full_like(time, 0.1), signal_q])
    completed = run_cli("osc", path)
    assert completed.returncode != 0
    assert "too few" in completed.stderr


def test_record_shorter_than_window_gap_fails():
    time, signal_i, signal_q = quadrature(90.0)
    short = time < 15e-9
    with pytest.raises(waveform.WaveformError, match="too short"):
        waveform.measure_osc(time[short], signal_i[short], signal_q[short])


def test_single_signal_rejected_for_osc(tmp_path):
    time, signal_i, _ = quadrature(90.0)
    path = write_record(tmp_path / "one.txt", time, [signal_i])
    with pytest.raises(waveform.WaveformError, match="two signals"):
        waveform.measure_osc_file(path)


# worst case

def osc_result(lead, vpp, frequency=FREQUENCY, delta=0.0):
    return waveform.OscResult(frequency, lead, vpp, vpp, delta, ())


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_lead_farthest_from_90(order):
    runs = [osc_result(85.0, 0.8), osc_result(92.0, 0.9)]
    picked = waveform.worst([runs[index] for index in order])
    assert picked["iq_lead_deg"] == 85.0
    assert picked["iq_error_deg"] == pytest.approx(5.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_lead_above_90(order):
    runs = [osc_result(96.0, 0.8), osc_result(87.0, 0.9)]
    picked = waveform.worst([runs[index] for index in order])
    assert picked["iq_lead_deg"] == 96.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_wrong_mode_counts_as_far(order):
    runs = [osc_result(-89.0, 0.8), osc_result(95.0, 0.9)]
    picked = waveform.worst([runs[index] for index in order])
    assert picked["iq_lead_deg"] == -89.0
    assert picked["iq_error_deg"] == pytest.approx(179.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_lowest_vpp_and_frequency_span(order):
    runs = [osc_result(90.0, 0.7, 2.30e9), osc_result(90.0, 0.55, 2.45e9),
            osc_result(90.0, 0.9, 2.60e9, 0.01)]
    runs[2].vpp_q = 0.5
    picked = waveform.worst([runs[index] for index in order])
    assert picked["vpp_min"] == 0.5
    assert picked["f_ghz_min"] == pytest.approx(2.30)
    assert picked["f_ghz_max"] == pytest.approx(2.60)
    assert picked["lead_drift_deg"] == 0.01


def test_worst_refuses_void_run():
    with pytest.raises(waveform.WaveformError, match="void"):
        waveform.worst([osc_result(90.0, 0.7), osc_result(90.0, 0.7, delta=0.06)])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1)])
def test_worst_keeps_void_run_far_from_quadrature(order):
    runs = [osc_result(90.2, 0.7, delta=0.01), osc_result(179.4, 0.7, delta=-4.55),
            osc_result(89.0, 0.7, delta=0.3)]
    picked = waveform.worst([runs[index] for index in order], keep_void=True)
    assert picked["iq_lead_deg"] == 179.4
    assert picked["iq_error_deg"] == pytest.approx(89.4)
    assert picked["lead_drift_deg"] == pytest.approx(4.55)


def edge_result(rise, fall, fund, delta=0.0):
    lead = waveform.worse_edge(rise, fall)
    return waveform.OscResult(FREQUENCY, lead, 0.7, 0.7, delta, (), rise, fall, fund)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_edge_errors_over_runs(order):
    runs = [edge_result(93.0, 89.0, 92.9), edge_result(88.0, 86.5, 88.0)]
    picked = waveform.worst([runs[index] for index in order])
    assert picked["iq_lead_deg"] == 86.5
    assert picked["iq_error_deg"] == pytest.approx(3.5)
    assert picked["iq_error_rise_deg"] == pytest.approx(3.0)
    assert picked["iq_error_fall_deg"] == pytest.approx(3.5)
    assert picked["iq_error_fund_deg"] == pytest.approx(2.9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_rising_edge_over_runs(order):
    runs = [edge_result(87.5, 89.0, 89.5), edge_result(93.2, 88.0, 90.5)]
    picked = waveform.worst([runs[index] for index in order])
    assert picked["iq_lead_deg"] == 93.2
    assert picked["iq_error_deg"] == pytest.approx(3.2)
    assert picked["iq_error_rise_deg"] == pytest.approx(3.2)
    assert picked["iq_error_fall_deg"] == pytest.approx(2.0)
    assert picked["iq_error_fund_deg"] == pytest.approx(0.5)


def test_cli_worst_edges_over_files(tmp_path):
    time, signal_i, signal_q = offset_quadrature(91.0, 2.0, 0.0)
    rising = write_record(tmp_path / "rising.txt", time, [signal_i, signal_q])
    time, signal_i, signal_q = offset_quadrature(88.5, 0.0, 1.0)
    falling = write_record(tmp_path / "falling.txt", time, [signal_i, signal_q])
    for order in ([rising, falling], [falling, rising]):
        completed = run_cli("worst", *order)
        assert completed.returncode == 0, completed.stderr
        values = figures(completed.stdout)
        assert values["iq_lead_deg"] == pytest.approx(93.0, abs=0.02)
        assert values["iq_error_deg"] == pytest.approx(3.0, abs=0.02)
        assert values["iq_error_rise_deg"] == pytest.approx(3.0, abs=0.02)
        assert values["iq_error_fall_deg"] == pytest.approx(1.0, abs=0.02)
        assert values["iq_error_fund_deg"] == pytest.approx(1.5, abs=0.01)

        renamed = run_cli("worst", *order, "--only", "iq_error_fund_deg",
                          "--rename", "iq_error_fund_deg=fund_deg")
        assert figures(renamed.stdout) == {"fund_deg": pytest.approx(1.5, abs=0.01)}


@pytest.mark.parametrize("bad", ["garbled", "absent"])
def test_cli_worst_with_a_bad_file_fails(tmp_path, bad):
    time, signal_i, signal_q = offset_quadrature(90.0)
    good = write_record(tmp_path / "good.txt", time, [signal_i, signal_q])
    other = CASES / "garbled_osc.txt" if bad == "garbled" else tmp_path / "absent.txt"
    for order in ([good, other], [other, good]):
        completed = run_cli("worst", *order)
        assert completed.returncode == 1
        assert completed.stdout == ""
        assert "waveform: error" in completed.stderr


def antiphase_drift_record(path):
    # lead falls from -176 deg through 180 to 179 deg, as a coupling pair wired to the wrong tank does
    time, signal_i, _ = quadrature(90.0)
    phase = 2 * math.pi * FREQUENCY * time + 0.3
    lead = np.radians(-176.0 - 5.0 * time / LENGTH)
    signal_q = AMPLITUDE * np.sin(phase - lead)
    return write_record(path, time, [signal_i, signal_q])


def test_cli_keep_void_prints_lead_and_drift(tmp_path):
    drifting = antiphase_drift_record(tmp_path / "drift.txt")
    time, signal_i, signal_q = quadrature(90.0)
    settled = write_record(tmp_path / "settled.txt", time, [signal_i, signal_q])

    for order in ([settled, drifting], [drifting, settled]):
        completed = run_cli("worst", *order, "--keep-void")
        assert completed.returncode == 0
        assert "void" in completed.stderr
        values = figures(completed.stdout)
        assert abs(values["iq_lead_deg"]) > 175.0
        assert values["iq_error_deg"] > 85.0
        assert values["lead_drift_deg"] > 1.0

        voided = run_cli("worst", *order)
        assert voided.returncode != 0
        assert voided.stdout == ""


def test_cli_osc_keep_void(tmp_path):
    completed = run_cli("osc", antiphase_drift_record(tmp_path / "drift.txt"), "--keep-void")
    assert completed.returncode == 0
    values = figures(completed.stdout)
    assert abs(values["iq_lead_deg"]) > 175.0
    assert values["lead_drift_deg"] > 1.0
    assert "kept for its figures" in completed.stderr and "void run" not in completed.stderr
    refused = run_cli("osc", tmp_path / "drift.txt")
    assert refused.returncode != 0 and "void run" in refused.stderr


def test_cli_worst_over_bands(tmp_path):
    paths = []
    for band, (lead, amplitude) in enumerate([(88.0, 0.3), (93.0, 0.35), (91.0, 0.25)]):
        time, signal_i, signal_q = quadrature(lead, amplitude_i=amplitude)
        paths.append(write_record(tmp_path / f"band{band}.txt", time, [signal_i, signal_q]))
    for order in (paths, paths[::-1]):
        values = figures(run_cli("worst", *order).stdout)
        assert values["iq_lead_deg"] == pytest.approx(93.0, abs=0.01)
        assert values["vpp_min"] == pytest.approx(0.5, rel=1e-3)


# start-up

def startup_record(edge, delay, growth=1e-9):
    time = np.arange(0, 40e-9, 1e-12)
    phase = 2 * math.pi * FREQUENCY * time
    envelope = np.where(time < edge + delay, 0.0,
                        1 - np.exp(-np.maximum(time - edge - delay, 0) / growth))
    return time, 0.4 * envelope * np.sin(phase), 0.4 * envelope * np.cos(phase)


def test_startup_time_known_envelope(tmp_path):
    edge, delay, growth = 2e-9, 3e-9, 1e-9
    time, signal_i, signal_q = startup_record(edge, delay, growth)
    expected = delay + growth * math.log(10)
    measured, final = waveform.startup(time, signal_i, edge)
    assert final == pytest.approx(0.4, rel=1e-3)
    assert measured == pytest.approx(expected, abs=0.5 / FREQUENCY)

    path = write_record(tmp_path / "startup.txt", time, [signal_i, signal_q])
    completed = run_cli("startup", path, "--edge", edge)
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert values["startup_ns"] == pytest.approx(expected * 1e9, abs=0.5e9 / FREQUENCY)
    assert values["iq_lead_sign"] == -1.0

    path = write_record(tmp_path / "swapped.txt", time, [signal_q, signal_i])
    assert figures(run_cli("startup", path, "--edge", edge).stdout)["iq_lead_sign"] == 1.0


def test_startup_counts_from_the_edge():
    time, signal_i, _ = startup_record(5e-9, 3e-9)
    late, _ = waveform.startup(time, signal_i, 5e-9)
    time, signal_i, _ = startup_record(2e-9, 3e-9)
    early, _ = waveform.startup(time, signal_i, 2e-9)
    assert late == pytest.approx(early, abs=0.5 / FREQUENCY)


def test_startup_without_oscillation_fails():
    time = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(waveform.WaveformError, match="too few"):
        waveform.startup(time, np.full_like(time, 0.01), 1e-9)


def test_ngspice_wrdata_record(tmp_path):
    # the record format as the decks write it: wr_singlescale and wr_vecnames
    deck = tmp_path / "quadrature.cir"
    deck.write_text(f"""quadrature sources
vip ip 0 sin(0 0.3 {FREQUENCY:g})
vin in 0 sin(0 -0.3 {FREQUENCY:g})
vqp qp 0 sin(0 0.25 {FREQUENCY:g} {0.25 / FREQUENCY:.6e})
vqn qn 0 sin(0 -0.25 {FREQUENCY:g} {0.25 / FREQUENCY:.6e})
rip ip 0 1k
rin in 0 1k
rqp qp 0 1k
rqn qn 0 1k
.control
set num_threads=1
tran 1p 40n 0 1p
set wr_singlescale
set wr_vecnames
wrdata {tmp_path / 'osc.txt'} v(ip)-v(in) v(qp)-v(qn)
quit
.endc
.end
""")
    simulated = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                               cwd=tmp_path)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    completed = run_cli("osc", tmp_path / "osc.txt", "--prefix", "tt")
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert values["tt_iq_lead_deg"] == pytest.approx(90.0, abs=0.05)
    assert values["tt_f_ghz"] == pytest.approx(2.45, rel=1e-4)
    assert values["tt_vpp_i"] == pytest.approx(1.2, rel=1e-3)
    assert values["tt_vpp_q"] == pytest.approx(1.0, rel=1e-3)
