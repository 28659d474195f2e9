import math

import numpy as np
import pytest

import model_fit as fit

HEADER = """* run at tt
.lib /pdk/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
.param iref_scale=1.0
"""


def oscillator_frequency(inductance, core, offset, tank):
    return offset / (2 * math.pi * math.sqrt(inductance * (core + tank)))


def test_core_solution_returns_its_inputs():
    inductance, core, offset = 3.8e-9, 442.9e-15, 0.9977
    tanks = (398.6e-15, 1264.0e-15)
    frequencies = [oscillator_frequency(inductance, core, offset, tank) for tank in tanks]
    solved_core, solved_offset = fit.solve_core(frequencies, tanks, inductance)
    assert solved_core == pytest.approx(core, rel=1e-9)
    assert solved_offset == pytest.approx(offset, rel=1e-12)


def test_core_solution_rejects_rising_frequency():
    with pytest.raises(fit.ModelFitError):
        fit.solve_core([2.0e9, 2.8e9], [400e-15, 1200e-15], 3.8e-9)


def test_capacitance_of_exact_sinusoid():
    frequency, capacitance, conductance = 2.45e9, 351.4e-15, 50e-6
    omega = 2 * math.pi * frequency
    time = np.sort(np.concatenate([np.linspace(0, 5e-9, 4001),
                                   np.random.default_rng(1).uniform(0, 5e-9, 500)]))
    voltage = 0.3 * np.sin(omega * time) + 0.02 * np.sin(3 * omega * time + 0.4)
    slope = 0.3 * omega * np.cos(omega * time) + 0.06 * omega * np.cos(3 * omega * time + 0.4)
    current = capacitance * slope + conductance * voltage
    value = fit.capacitance(time, voltage, current, frequency, 8)
    assert value == pytest.approx(capacitance, rel=1e-5)


def test_capacitance_corrects_fixed_trapezoidal_step():
    frequency, capacitance, step = 2.5e9, 350e-15, 10e-12
    omega = 2 * math.pi * frequency
    time = np.arange(0, 6.4e-9 + step / 2, step)
    voltage = 0.3 * np.sin(omega * time)
    current = np.empty_like(time)
    current[0] = capacitance * 0.3 * omega
    for index in range(1, len(time)):
        current[index] = (2 * capacitance / step * (voltage[index] - voltage[index - 1])
                          - current[index - 1])
    raw = fit.capacitance(time, voltage, current, frequency, 8)
    corrected = fit.capacitance(time, voltage, current, frequency, 8, step=step)
    assert raw / capacitance - 1 == pytest.approx(fit.trap_factor(frequency, step) - 1, rel=1e-3)
    assert corrected == pytest.approx(capacitance, rel=1e-6)


def test_header_rewrite_replaces_temperature_and_supply_only():
    text = fit.condition_header(HEADER, 105, 1.32)
    lines = text.splitlines()
    assert ".temp 105" in lines
    assert ".param vdd=1.32" in lines
    assert ".param iref_scale=1.0" in lines
    assert ".lib /pdk/cornerMOSlv.lib mos_tt" in lines
    assert ".option seed=1" in lines
    assert len(lines) == len(HEADER.splitlines())
    assert ".temp 27" not in lines and ".param vdd=1.2" not in lines


@pytest.mark.parametrize("text", [
    HEADER.replace(".temp 27\n", ""),
    HEADER.replace(".param vdd=1.2\n", ""),
    HEADER + ".temp 0\n",
    HEADER + ".param vdd=1.08\n",
])
def test_header_rewrite_needs_exactly_one_line_each(text):
    with pytest.raises(fit.ModelFitError):
        fit.condition_header(text, 0, 1.08)


def test_icur_table_reads_the_project_table():
    codes = fit.read_icur_table()
    assert len(codes) == 16
    assert all(1 <= code <= 7 for code in codes)


def test_icur_table_reads_a_clean_file(tmp_path):
    path = tmp_path / "icur.csv"
    path.write_text("band,icur\n" + "".join(f"{band},{1 + band // 4}\n" for band in range(16)))
    assert fit.read_icur_table(path) == [1 + band // 4 for band in range(16)]


@pytest.mark.parametrize("garbled", ["3;1", "3,one", "3,1,2", "x", "16,1"])
def test_icur_table_rejects_a_garbled_line(tmp_path, garbled):
    rows = [f"{band},2" for band in range(16)]
    rows[3] = garbled
    path = tmp_path / "icur.csv"
    path.write_text("band,icur\n" + "\n".join(rows) + "\n")
    with pytest.raises(fit.ModelFitError):
        fit.read_icur_table(path)


def test_icur_table_needs_its_header(tmp_path):
    path = tmp_path / "icur.csv"
    path.write_text("".join(f"{band},2\n" for band in range(16)))
    with pytest.raises(fit.ModelFitError):
        fit.read_icur_table(path)


INDUCTOR = """.subckt ind_q10 a b
.param ldiff=3.8n cshunt=10f wq={2*3.14159265*2.45e9}
.param rseries={(wq*ldiff - wq*cshunt*(wq*ldiff)**2)/10}
l1 a mid {ldiff}
.ends ind_q10
"""


def test_inductance_from_the_netlist():
    assert fit.read_inductance(".subckt other a\n.ends other\n" + INDUCTOR) == \
        pytest.approx(3.8e-9)


@pytest.mark.parametrize("text", ["", INDUCTOR + INDUCTOR,
                                  INDUCTOR.replace("ldiff=3.8n", "lval=3.8n")])
def test_inductance_needs_exactly_one_ldiff(text):
    with pytest.raises(fit.ModelFitError):
        fit.read_inductance(text)


def test_writer_round_trip(tmp_path):
    fits = []
    for index, (temperature, vdd) in enumerate(fit.CONDITIONS):
        fits.append(fit.ConditionFit(
            condition=fit.Condition(temperature, vdd),
            capacitance_fixed=476.133e-15 + index * 1e-15,
            capacitance_band_off=106.644e-15,
            capacitance_band_bit=[34.535e-15, 69.071e-15, 138.143e-15, 276.287e-15],
            capacitance_unit_on=[(88 - 4.5 * point) * 1e-15 for point in range(13)],
            capacitance_unit_park=31.785e-15,
            offset=0.997686,
            amplitude=0.6249,
            amplitude_units=6,
            amplitude_frequency=2.80791e9))
    icur = [1, 1, 1, 1, 2, 2, 2, 2, 3, 3, 3, 3, 3, 4, 4, 4]
    path = tmp_path / "params.txt"
    fit.write_parameters(path, "tt", 3.8e-9, icur, fits)
    text = path.read_text().splitlines()
    assert text[0].startswith("#")
    assert sum(line.startswith("set ") for line in text) == 5
    assert sum(line == "end" for line in text) == 5

    back = fit.read_parameters(path)
    assert back["corner"] == "tt"
    assert back["inductance_h"] == 3.8e-9
    assert back["vtune_grid_v"] == fit.VTUNE_GRID
    assert back["icur_table"] == icur
    assert len(back["sets"]) == 5
    for written, read in zip(fits, back["sets"]):
        assert (read["temperature"], read["vdd"]) == (written.condition.temperature,
                                                      written.condition.vdd)
        assert read["capacitance_fixed_f"] == pytest.approx(written.capacitance_fixed, rel=1e-9)
        assert read["capacitance_band_off_f"] == pytest.approx(written.capacitance_band_off,
                                                               rel=1e-9)
        assert read["capacitance_band_bit_f"] == pytest.approx(written.capacitance_band_bit,
                                                               rel=1e-9)
        assert len(read["capacitance_unit_on_f"]) == 13
        assert read["capacitance_unit_on_f"] == pytest.approx(written.capacitance_unit_on,
                                                              rel=1e-9)
        assert read["capacitance_unit_park_f"] == pytest.approx(written.capacitance_unit_park,
                                                                rel=1e-9)
        assert read["offset"] == pytest.approx(written.offset, rel=1e-9)
        assert read["amplitude_v"] == pytest.approx([written.amplitude, 6, 2.80791e9],
                                                    rel=1e-9)


def test_model_frequency_at_band_zero():
    flat = fit.ConditionFit(condition=fit.Condition(27, 1.2), capacitance_fixed=500e-15,
                            capacitance_band_off=100e-15, capacitance_band_bit=[35e-15] * 4,
                            capacitance_unit_on=[50e-15] * 13, capacitance_unit_park=30e-15,
                            offset=1.0, amplitude=0.6, amplitude_units=6,
                            amplitude_frequency=2.8e9)
    total = 500e-15 + 100e-15 + 5 * 50e-15 + 3 * 30e-15
    expected = 1 / (2 * math.pi * math.sqrt(3.8e-9 * total))
    assert fit.model_frequency(flat, 3.8e-9, 0, 4, 0.6) == pytest.approx(expected)
