import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "qvco_model.sv", ROOT / "model" / "qvco_model_tb.sv"]

GRID = [round(0.1 * k, 1) for k in range(13)]
ICUR_TABLE = [1, 1, 1, 1, 2, 2, 2, 2, 3, 3, 3, 3, 3, 4, 4, 4]
# the test condition sits between the corners, so the model must not rely on the set order
CONDITIONS = [(105.0, 1.08), (0.0, 1.32), (27.0, 1.2), (0.0, 1.08), (105.0, 1.32)]
TEMP = (0.0, 105.0)
VDD = (1.08, 1.32)


def set_values(temp, vdd):
    # quadratic terms keep the test set off the bilinear surface of the corners
    dt = temp - 27.0
    dv = vdd - 1.2
    drift = 1 + 1.5e-4 * dt + 4e-7 * dt * dt - 0.02 * dv + 0.05 * dv * dv
    unit_drift = 1 + 3e-4 * dt - 6e-7 * dt * dt + 0.04 * dv - 0.2 * dv * dv
    on = np.linspace(3.0e-14, 1.5e-14, 13) * (1 + 0.01 * np.sin(np.arange(13))) * unit_drift
    return {
        "capacitance_fixed_f": [7.5e-13 * drift],
        "capacitance_band_off_f": [1.5e-13 * drift],
        "capacitance_band_bit_f": [2.0e-14 * drift, 4.0e-14 * drift, 8.0e-14 * drift,
                                   1.6e-13 * drift],
        "capacitance_unit_on_f": list(on),
        "capacitance_unit_park_f": [1.0e-14 * unit_drift],
        "offset": [1.01 + 1e-5 * dt - 0.002 * dv + 1e-7 * dt * dt],
        "amplitude_v": [0.55 * (1 - 2e-3 * dt + 0.5 * dv), 6, 2.45e9 * (1 + 1e-4 * dt)],
    }


def parameter_text(conditions=CONDITIONS):
    lines = ["# test parameters", "corner tt", "inductance_h 3.0e-09",
             "vtune_grid_v " + " ".join(f"{value:.1f}" for value in GRID),
             "icur_table " + " ".join(str(code) for code in ICUR_TABLE), ""]
    for temp, vdd in conditions:
        lines.append(f"set {temp:g} {vdd:g}")
        for key, values in set_values(temp, vdd).items():
            lines.append(key + " " + " ".join(f"{value:.12e}" for value in values))
        lines += ["end", ""]
    return "\n".join(lines) + "\n"


def read_parameters(path):
    head = {}
    sets = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key, values = words[0], words[1:]
        if key == "set":
            sets.append({"condition": tuple(float(value) for value in values)})
        elif key == "end":
            pass
        elif sets:
            sets[-1][key] = [float(value) for value in values]
        else:
            head[key] = values
    return head, sets


def interpolate(sets, temp, vdd, key):
    by_condition = {entry["condition"]: np.array(entry[key]) for entry in sets}
    corners = {(t, v): by_condition[(t, v)] for t in TEMP for v in VDD}
    (test_temp, test_vdd), = set(by_condition) - set(corners)

    def bilinear(t, v):
        u = (t - TEMP[0]) / (TEMP[1] - TEMP[0])
        s = (v - VDD[0]) / (VDD[1] - VDD[0])
        return ((1 - u) * (1 - s) * corners[(TEMP[0], VDD[0])]
                + u * (1 - s) * corners[(TEMP[1], VDD[0])]
                + (1 - u) * s * corners[(TEMP[0], VDD[1])]
                + u * s * corners[(TEMP[1], VDD[1])])

    weight = ((temp - TEMP[0]) * (TEMP[1] - temp) / ((test_temp - TEMP[0]) * (TEMP[1] - test_temp))
              * (vdd - VDD[0]) * (VDD[1] - vdd) / ((test_vdd - VDD[0]) * (VDD[1] - test_vdd)))
    correction = by_condition[(test_temp, test_vdd)] - bilinear(test_temp, test_vdd)
    return bilinear(temp, vdd) + correction * weight


def expected(path, band, var_code, icur, vtune, temp, vdd):
    head, sets = read_parameters(path)
    value = {key: interpolate(sets, temp, vdd, key) for key in sets[0] if key != "condition"}
    grid = [float(v) for v in head["vtune_grid_v"]]
    c_on = np.interp(vtune, grid, value["capacitance_unit_on_f"])
    units = 1 + (var_code & 1) + 2 * (var_code >> 1 & 1) + 4 * (var_code >> 2 & 1)
    c_var = units * c_on + (8 - units) * value["capacitance_unit_park_f"][0]
    c_band = value["capacitance_band_off_f"][0] + sum(
        value["capacitance_band_bit_f"][bit] for bit in range(4) if band >> bit & 1)
    capacitance = value["capacitance_fixed_f"][0] + c_band + c_var
    inductance = float(head["inductance_h"][0])
    frequency = value["offset"][0] / (2 * math.pi * math.sqrt(inductance * capacitance))
    amplitude, reference_units, reference_hz = value["amplitude_v"]
    bank_units = 5 + (icur & 1) + 2 * (icur >> 1 & 1) + 4 * (icur >> 2 & 1)
    return frequency, amplitude * bank_units / reference_units * frequency / reference_hz


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on PATH"
    image = tmp_path_factory.mktemp("model") / "qvco_model_tb.vvp"
    result = subprocess.run([iverilog, "-g2012", "-o", str(image), *map(str, SOURCES)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return vvp, image


@pytest.fixture
def parameters(tmp_path):
    path = tmp_path / "qvco_params.txt"
    path.write_text(parameter_text())
    return path


def run(simulation, *plusargs):
    vvp, image = simulation
    result = subprocess.run([vvp, "-n", str(image), *plusargs], capture_output=True, text=True,
                            timeout=60)
    return result.returncode, result.stdout + result.stderr


def run_bench(simulation, parameters, bench, *plusargs):
    code, output = run(simulation, f"+qvco_params={parameters}", f"+bench={bench}", *plusargs)
    assert "FAIL" not in output, output
    assert code == 0, output
    assert f"{bench} bench PASS" in output, output
    return output


def test_reset_gives_known_outputs(simulation, parameters):
    output = run_bench(simulation, parameters, "reset")
    assert "icur_table " + " ".join(map(str, ICUR_TABLE)) in output
    assert "icur_of_band " + " ".join(map(str, ICUR_TABLE)) in output
    assert "corner tt" in output
    assert "qvco_model:" not in output


def test_clocks_follow_freq_hz(simulation, parameters):
    output = run_bench(simulation, parameters, "clocks")
    assert len(re.findall(r"^clocks ", output, re.M)) == 3


def test_freq_hz_follows_the_equations(simulation, parameters, tmp_path):
    points = [(8, 4, 3, 0.6, 27.0, 1.2), (3, 2, 1, 0.43, 60.0, 1.25), (12, 7, 5, 0.0, 15.0, 1.1),
              (3, 7, 0, 1.2, 90.0, 1.3), (12, 2, 7, 0.95, 27.0, 1.2)]
    points += [(band, var, 3, vtune, temp, vdd) for (temp, vdd), band, var, vtune in
               zip(CONDITIONS, [0, 15, 8, 5, 10], [0, 1, 4, 6, 7], [0.3, 0.77, 0.6, 1.05, 0.1])]
    listing = tmp_path / "points.txt"
    listing.write_text("".join(" ".join(f"{value:g}" for value in point) + "\n"
                               for point in points))
    output = run_bench(simulation, parameters, "points", f"+qvco_points={listing}")
    rows = re.findall(r"^point (\d+) freq_hz (\S+) amp_v (\S+) input_error (\S)$", output, re.M)
    assert len(rows) == len(points), output
    for (index, frequency, amplitude, error), point in zip(rows, points):
        reference = expected(parameters, *point)
        assert error == "0", point
        assert float(frequency) == pytest.approx(reference[0], rel=1e-6), point
        assert float(amplitude) == pytest.approx(reference[1], rel=1e-6), point
    assert 2.0e9 < float(rows[0][1]) < 3.0e9


def test_bad_inputs_stop_the_clocks(simulation, parameters):
    output = run_bench(simulation, parameters, "inputs")
    messages = ["VTUNE = -0.1 V", "VTUNE = 1.3 V", "VDD = 1 V", "VDD = 1.4 V", "TEMP_C = -5 C",
                "TEMP_C = 110 C", "EN = x", "BAND = 10z0", "VAR_CODE = 1x0", "ICUR = x11"]
    for message in messages:
        assert output.count("qvco_model: " + message) == 1, (message, output)
    assert "1.5 V" not in output


def edited(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


def last_set_removed(text):
    return text[:text.rindex("\nset ") + 1]


@pytest.mark.parametrize("name, change, message", [
    ("missing_key", lambda text: re.sub(r"^offset .*\n", "", text, count=1, flags=re.M),
     r"line \d+: expected key offset, found 'amplitude_v'"),
    ("garbled_number", lambda text: edited(text, "inductance_h 3.0e-09", "inductance_h 3.0e-0x9"),
     r"line 3: inductance_h value '3.0e-0x9' is not a number"),
    ("four_sets", last_set_removed, r"the file ends where key set of set 5 of 5 is due"),
    ("short_grid", lambda text: edited(text, " 1.2\n", "\n"),
     r"line 4: vtune_grid_v: the line holds 12 values, not 13"),
])
def test_bad_parameter_file_fails(simulation, tmp_path, name, change, message):
    path = tmp_path / f"{name}.txt"
    path.write_text(change(parameter_text()))
    code, output = run(simulation, f"+qvco_params={path}")
    assert code != 0, output
    assert re.search(re.escape(str(path)) + ".*" + message, output), output


def test_missing_plusarg_fails(simulation):
    code, output = run(simulation)
    assert code != 0, output
    assert "+qvco_params=PATH is missing" in output


def test_missing_file_fails(simulation, tmp_path):
    path = tmp_path / "absent.txt"
    code, output = run(simulation, f"+qvco_params={path}")
    assert code != 0, output
    assert f"cannot open parameter file {path}" in output
