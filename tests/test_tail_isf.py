import math
import sys
from pathlib import Path

import numpy as np
import pytest

import pnoise

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tail_isf  # noqa: E402

# a top-node ISF of the size seen on the core, in rad/C
MEAN = -3.3e11
FIRST = 0.4e11
SECOND = 1.2e11
OFFSET = 1e6
# 21 pA/sqrt(Hz)
DENSITY = (21e-12) ** 2


def samples(mean=MEAN, first=FIRST, second=SECOND, count=16, start=0.013):
    # measured phases sit a little off the nominal sixteenths
    phases = (start + np.arange(count) / count) % 1
    angle = 2 * math.pi * phases
    return phases, mean + first * np.cos(angle) + second * np.cos(2 * angle)


def setup():
    return pnoise.Setup(circuit="t\nr1 a 0 1", tanks=[("ip", "in"), ("qp", "qn")], step=4e-12,
                        stop=1e-9, charge=10e-15, noise_band=(2.4e9, 2.5e9), workdir="unused",
                        injections=tail_isf.TOPS)


def test_fit_gives_back_the_coefficients():
    phases, values = samples()
    cosines, sines = tail_isf.fit_harmonics(phases, values)
    assert cosines == pytest.approx([MEAN, FIRST, SECOND, 0], abs=1e3)
    assert sines == pytest.approx([0, 0, 0, 0], abs=1e3)


@pytest.mark.parametrize("mean, first, second", [
    (2 * MEAN, FIRST, SECOND),
    (MEAN, -FIRST, SECOND),
    (MEAN, FIRST, -SECOND),
    (MEAN, FIRST, 2 * SECOND),
    (-MEAN, FIRST, SECOND),
])
def test_fit_tells_a_factor_of_two_or_a_sign(mean, first, second):
    phases, values = samples(mean, first, second)
    cosines, _ = tail_isf.fit_harmonics(phases, values)
    assert cosines == pytest.approx([mean, first, second, 0], abs=1e3)
    assert cosines != pytest.approx([MEAN, FIRST, SECOND, 0], rel=0.05, abs=1e3)


def test_fit_of_a_shifted_harmonic():
    # c2 cos(2 x + 0.7) has sine part -c2 sin(0.7), and the same magnitude
    phases, _ = samples()
    angle = 2 * math.pi * phases
    cosines, sines = tail_isf.fit_harmonics(phases, MEAN + SECOND * np.cos(2 * angle + 0.7))
    assert cosines[2] == pytest.approx(SECOND * math.cos(0.7), rel=1e-9)
    assert sines[2] == pytest.approx(-SECOND * math.sin(0.7), rel=1e-9)
    assert tail_isf.magnitudes(cosines, sines) == pytest.approx([MEAN, 0, SECOND, 0], abs=1e3)


@pytest.mark.parametrize("phases, values, cause", [
    (np.arange(6) / 6, np.zeros(6), "too few"),
    (np.arange(16) / 32, np.zeros(16), "gap"),
    (np.arange(16) / 16, np.r_[np.zeros(15), np.nan], "NaN"),
    (np.arange(16) / 16 + 0.5, np.zeros(16), r"\[0, 1\)"),
    (np.arange(16) / 16, np.zeros(15), "one length"),
])
def test_fit_rejects_bad_input(phases, values, cause):
    with pytest.raises(pnoise.EstimatorError, match=cause):
        tail_isf.fit_harmonics(phases, values)


def test_second_harmonic_term():
    # c2^2 (S- + S+)/(8 dw^2), one node
    amplitudes = np.array([MEAN, 0, SECOND, 0])
    densities = {order: (DENSITY, DENSITY) for order in (1, 2, 3)}
    power = tail_isf.harmonic_phase_noise(amplitudes, densities, OFFSET)
    expected = SECOND ** 2 * 2 * DENSITY / (8 * (2 * math.pi * OFFSET) ** 2)
    assert power == pytest.approx(expected, rel=1e-12)
    assert 10 * math.log10(power) == pytest.approx(-133.96, abs=0.01)

    # twice the density on one sideband only: 1.76 dB more
    densities[2] = (DENSITY, 2 * DENSITY)
    louder = tail_isf.harmonic_phase_noise(amplitudes, densities, OFFSET)
    assert 10 * math.log10(louder / power) == pytest.approx(10 * math.log10(1.5), abs=1e-9)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_each_harmonic_takes_its_own_density(order):
    # unequal densities in both orders: the larger c_n must meet the density given at its n
    densities = {1: (order[0] * DENSITY,) * 2, 2: (order[1] * DENSITY,) * 2, 3: (DENSITY,) * 2}
    amplitudes = np.array([0, FIRST, SECOND, 0])
    power = tail_isf.harmonic_phase_noise(amplitudes, densities, OFFSET)
    expected = sum(amplitudes[n] ** 2 * 2 * densities[n][0] for n in (1, 2)) / (
        8 * (2 * math.pi * OFFSET) ** 2)
    assert power == pytest.approx(expected, rel=1e-12)


def test_harmonics_agree_with_the_rms_formula():
    # with one white density at every n, the harmonic sum plus the mean's c0^2 S/(2 dw^2) is the
    # estimator's rms^2 S/(2 dw^2)
    phases, values = samples()
    cosines, sines = tail_isf.fit_harmonics(phases, values)
    amplitudes = tail_isf.magnitudes(cosines, sines)
    densities = {order: (DENSITY, DENSITY) for order in (1, 2, 3)}
    omega = 2 * math.pi * OFFSET
    harmonics = tail_isf.harmonic_phase_noise(amplitudes, densities, OFFSET)
    whole = pnoise.rms_periodic(phases, values) ** 2 * DENSITY / (2 * omega ** 2)
    assert harmonics + MEAN ** 2 * DENSITY / (2 * omega ** 2) == pytest.approx(whole, rel=1e-9)


@pytest.mark.parametrize("densities, cause", [
    ({1: (DENSITY, DENSITY), 2: (DENSITY, DENSITY)}, "harmonic 3"),
    ({1: (DENSITY, DENSITY), 2: (DENSITY, 0.0), 3: (DENSITY, DENSITY)}, "harmonic 2"),
    ({1: (math.nan, DENSITY), 2: (DENSITY, DENSITY), 3: (DENSITY, DENSITY)}, "harmonic 1"),
])
def test_missing_or_bad_density_fails(densities, cause):
    with pytest.raises(pnoise.EstimatorError, match=cause):
        tail_isf.harmonic_phase_noise(np.array([MEAN, FIRST, SECOND, 0]), densities, OFFSET)


def record_rows(scatter=1e-6):
    phases, values = samples()
    return [(index, phase, value * 10e-15, scatter) for index in (0, 1)
            for phase, value in zip(phases, values)]


def test_record_round_trip_and_combine(tmp_path):
    path = tmp_path / "rows.csv"
    tail_isf.write_record(path, record_rows(), tail_isf.NAMES)
    record = tail_isf.read_record(path)
    assert sorted(record) == ["topi", "topq"]
    densities = {index: {order: (DENSITY, DENSITY) for order in (1, 2, 3)} for index in (0, 1)}
    figures = tail_isf.combine(setup(), record, densities)
    amplitudes, residual, scatter, power = figures["topi"]
    assert amplitudes == pytest.approx([MEAN, FIRST, SECOND, 0], abs=1e4)
    assert residual < 1e4
    assert scatter == 1e-6
    expected = (FIRST ** 2 + SECOND ** 2) * 2 * DENSITY / (8 * (2 * math.pi * OFFSET) ** 2)
    assert power == pytest.approx(expected, rel=1e-6)


def test_missing_record_fails(tmp_path):
    with pytest.raises(pnoise.EstimatorError, match="no injection record"):
        tail_isf.read_record(tmp_path / "rows.csv")


@pytest.mark.parametrize("text, cause", [
    ("", "header"),
    ("node,phase,shift\ntopi,0.1,1e-3,1e-6\n", "header"),
    (f"{tail_isf.RECORD_HEADER}\n", "no injection rows"),
    (f"{tail_isf.RECORD_HEADER}\ntopi,0.1,1e-3\n", "unparsed"),
    (f"{tail_isf.RECORD_HEADER}\ntopi,0.1,x,1e-6\n", "unparsed"),
    (f"{tail_isf.RECORD_HEADER}\n,0.1,1e-3,1e-6\n", "unparsed"),
    (f"{tail_isf.RECORD_HEADER}\ntopi,0.1,nan,1e-6\n", "NaN"),
])
def test_garbled_record_fails(tmp_path, text, cause):
    path = tmp_path / "rows.csv"
    path.write_text(text)
    with pytest.raises(pnoise.EstimatorError, match=cause):
        tail_isf.read_record(path)


def test_combine_needs_every_node_and_phase(tmp_path):
    densities = {index: {order: (DENSITY, DENSITY) for order in (1, 2, 3)} for index in (0, 1)}
    path = tmp_path / "rows.csv"
    tail_isf.write_record(path, [row for row in record_rows() if row[0] == 0], tail_isf.NAMES)
    with pytest.raises(pnoise.EstimatorError, match="no rows for topq"):
        tail_isf.combine(setup(), tail_isf.read_record(path), densities)
    tail_isf.write_record(path, record_rows()[1:], tail_isf.NAMES)
    with pytest.raises(pnoise.EstimatorError, match="15 injections"):
        tail_isf.combine(setup(), tail_isf.read_record(path), densities)


def test_shifts_within_scatter_fail(tmp_path):
    densities = {index: {order: (DENSITY, DENSITY) for order in (1, 2, 3)} for index in (0, 1)}
    path = tmp_path / "rows.csv"
    tail_isf.write_record(path, record_rows(scatter=1e-3), tail_isf.NAMES)
    with pytest.raises(pnoise.EstimatorError, match="scatter"):
        tail_isf.combine(setup(), tail_isf.read_record(path), densities)


def test_injection_sources_sit_on_the_top_nodes():
    lines = pnoise.noise_body(setup(), "ipnoise2")
    assert lines == ["ipnoise1 0 xdut.xcore.vtopi 0", "ipnoise2 0 xdut.xcore.vtopq dc 0 ac 1"]
    plain = setup()
    plain.injections = []
    assert pnoise.injection_pairs(plain) == [("ip", "in"), ("qp", "qn")]
    plain.injections = tail_isf.TOPS[:1]
    with pytest.raises(pnoise.EstimatorError, match="1 injection pairs for 2 tanks"):
        pnoise.injection_pairs(plain)
