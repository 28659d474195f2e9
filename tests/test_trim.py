import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL_DIR = ROOT / "model"
# the model under test can be swapped, for example for a faulted copy
MODEL = Path(os.environ.get("QVCO_MODEL", MODEL_DIR / "qvco_model.sv"))
STUB = MODEL_DIR / "stub_vco.sv"
COUNTER = MODEL_DIR / "edge_counter.sv"
TRIM = MODEL_DIR / "trim_tb.sv"
KVCO = MODEL_DIR / "kvco_tb.sv"
KNOWN = MODEL_DIR / "counter_tb.sv"

DOCUMENT = ROOT / "doc" / "trim.rst"

with open(ROOT / "benches" / "icur_table.csv", newline="") as table:
    ICUR_TABLE = [int(row["icur"]) for row in sorted(csv.DictReader(table),
                                                      key=lambda row: int(row["band"]))]
GRID = [round(0.1 * k, 1) for k in range(13)]
CONDITIONS = [(0.0, 1.08), (0.0, 1.32), (105.0, 1.08), (105.0, 1.32), (27.0, 1.2)]
EXTREMES = CONDITIONS[:4]
LINKS = [2.30e9 + 50e6 * k for k in range(7)]
KNOWN_ANSWERS = ["+stub_f0_hz=2.4e9", "+stub_kvco_hz_v=300e6", "+known_hz=2.4e9",
                 "+kvco_hz_v=300e6"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# the stub's own defaults, as in stub_vco.sv
STUB_F0 = 2.75e9
STUB_STEP = 40e6
STUB_KVCO = [120e6, 170e6, 220e6, 280e6, 340e6, 400e6, 460e6, 520e6]
STUB_TEMP = -30e-6
STUB_VDD = 0.01
STUB_KVCO_TEMP = 1e-3


def parameter_text():
    # a tank of 3 nH whose varactor units follow a tanh law, with small drifts over the sets
    lines = ["# trim test parameters", "corner trim_test", "inductance_h 3.0e-09",
             "vtune_grid_v " + " ".join(f"{value:.1f}" for value in GRID),
             "icur_table " + " ".join(map(str, ICUR_TABLE)), ""]
    for temp, vdd in CONDITIONS:
        dt = temp - 27.0
        dv = vdd - 1.2
        fixed = 1 + 2e-5 * dt + 0.002 * dv
        unit = 1 + 5e-4 * dt - 0.02 * dv
        on = (60e-15 - 40e-15 * np.tanh((np.array(GRID) - 0.6) / 0.5)) * unit
        values = {
            "capacitance_fixed_f": [0.62e-12 * fixed],
            "capacitance_band_off_f": [0.10e-12 * fixed],
            "capacitance_band_bit_f": [46e-15 * fixed * 2 ** bit for bit in range(4)],
            "capacitance_unit_on_f": list(on),
            "capacitance_unit_park_f": [20e-15 * unit],
            "offset": [1.0 - 4e-5 * dt + 0.01 * dv],
            "amplitude_v": [0.55, 6, 2.45e9],
        }
        lines.append(f"set {temp:g} {vdd:g}")
        lines += [key + " " + " ".join(f"{value:.9e}" for value in entries)
                  for key, entries in values.items()]
        lines += ["end", ""]
    return "\n".join(lines) + "\n"


def stub_frequency(band, var_code, vtune, temp=27.0, vdd=1.2, kvco=STUB_KVCO):
    band_hz = STUB_F0 - STUB_STEP * band
    slope = kvco[var_code] * (band_hz / STUB_F0) ** 3 * (1 + STUB_KVCO_TEMP * (temp - 27.0))
    return ((band_hz + slope * (vtune - 0.6)) * (1 + STUB_TEMP * (temp - 27.0))
            * (1 + STUB_VDD * (vdd - 1.2)))


def stub_kvco(band, var_code, temp=27.0, vdd=1.2):
    return (stub_frequency(band, var_code, 0.9, temp, vdd)
            - stub_frequency(band, var_code, 0.3, temp, vdd)) / 0.6 / 1e6


def compile_image(directory, top, sources, defines=()):
    iverilog = shutil.which("iverilog")
    assert iverilog and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    for source in sources:
        assert source.exists(), f"{source} is missing"
    image = directory / f"{top}.vvp"
    command = [iverilog, "-g2012", f"-I{MODEL_DIR}", *[f"-D{name}" for name in defines], "-s",
               top, "-o", str(image), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def run(image, *plusargs, timeout=120):
    result = subprocess.run([shutil.which("vvp"), "-n", str(image), *map(str, plusargs)],
                            capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    directory = tmp_path_factory.mktemp("trim_images")
    return {
        "counter": compile_image(directory, "counter_tb", [STUB, COUNTER, TRIM, KNOWN]),
        "stub_trim": compile_image(directory, "trim_tb", [STUB, COUNTER, TRIM], ["QVCO_STUB"]),
        "stub_kvco": compile_image(directory, "kvco_tb", [STUB, KVCO], ["QVCO_STUB"]),
    }


@pytest.fixture
def parameters(tmp_path):
    path = tmp_path / "qvco_params.txt"
    path.write_text(parameter_text())
    return path


def known_answer(images, case):
    code, output = run(images["counter"], f"+case={case}", *KNOWN_ANSWERS)
    assert code == 0, output
    assert "FAIL" not in output, output
    assert "counter_tb: every check passed" in output, output
    return output


def read_codes(path):
    bands = {}
    links = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[0] == "band":
            assert words[2::2] == ["var", "icur", "kvco_mhz_v", "f03_hz", "f09_hz"], line
            bands[int(words[1])] = dict(var=int(words[3]), icur=int(words[5]),
                                        kvco=float(words[7]), f03=float(words[9]),
                                        f09=float(words[11]))
        else:
            assert words[0] == "link" and words[2] == "band" and words[4] == "vtune_est", line
            links[float(words[1])] = dict(band=int(words[3]), vtune=float(words[5]))
    return bands, links


def figures(output, name):
    return [float(value) for key, value in FIGURE.findall(output) if key == name]


def trim_and_read(trim_image, kvco_image, parameters, directory, *plusargs):
    codes = directory / "trim_codes.txt"
    code, trim_output = run(trim_image, f"+qvco_params={parameters}", f"+trim_codes={codes}",
                            *plusargs)
    assert code == 0, trim_output
    assert not FIGURE.findall(trim_output), trim_output
    assert " = " not in trim_output, trim_output
    code, kvco_output = run(kvco_image, f"+qvco_params={parameters}", f"+trim_codes={codes}")
    assert code == 0, kvco_output
    return codes, trim_output, kvco_output


# known answers

def test_counter_counts_a_known_clock(images):
    output = known_answer(images, "known_clock")
    assert output.count("within one edge") == 10, output
    # the fractional clock must be seen both ways, or the gate phases test nothing
    assert "(2400 edges)" in output and "(2401 edges)" in output, output


def test_kvco_of_a_straight_law_and_wrong_computations(images):
    output = known_answer(images, "tuning_law")
    for check in ["KVCO of the straight law within 2 %", "a 0.9 V step is rejected",
                  "a 0.3 V step is rejected", "a swapped VTUNE pair is rejected"]:
        assert f"pass, {check}" in output, output
    kvco = float(re.search(r"KVCO (\S+) MHz/V from", output).group(1))
    assert kvco == pytest.approx(300.0, rel=0.02)


def test_counter_flags_a_missing_clock(images):
    output = known_answer(images, "missing_clock")
    assert "pass, a missing clock makes the count invalid (0 edges, valid 0)" in output, output


def test_counter_flags_an_unknown_clock(images):
    output = known_answer(images, "unknown_clock")
    for what in ["a clock stuck at X", "a clock stuck at Z", "a clock with an X gap"]:
        assert f"pass, {what} makes the count invalid" in output, output
        assert f"pass, {what} is flagged unknown" in output, output


@pytest.mark.parametrize("fault, message", [
    ("missing", "no edge on IP during the gate"),
    ("unknown", "IP unknown (X or Z) during the gate"),
])
def test_trim_stops_on_a_broken_clock(images, parameters, tmp_path, fault, message):
    codes = tmp_path / "trim_codes.txt"
    code, output = run(images["stub_trim"], f"+qvco_params={parameters}", f"+trim_codes={codes}",
                       f"+stub_clock={fault}")
    assert code != 0, output
    assert message in output and "trim stopped" in output, output
    assert "band 0 VAR" not in output, output
    assert not codes.exists()


# the whole sequence on the stub

def test_trim_and_reading_on_the_stub(images, parameters, tmp_path):
    codes, trim_output, kvco_output = trim_and_read(images["stub_trim"], images["stub_kvco"],
                                                    parameters, tmp_path)
    bands, links = read_codes(codes)
    assert sorted(bands) == list(range(16))
    assert sorted(links) == LINKS
    assert "no VAR code inside" not in trim_output

    # var choice, allowing for one edge at each point
    for band, entry in bands.items():
        law = [stub_kvco(band, var_code) for var_code in range(8)]
        window = [abs(value - 300.0) for value in law if 200.0 <= value <= 400.0]
        assert entry["icur"] == ICUR_TABLE[band]
        assert entry["kvco"] == pytest.approx(law[entry["var"]], abs=3.4)
        assert abs(law[entry["var"]] - 300.0) <= min(window) + 6.7, (band, entry, law)

    # band of each link frequency
    for link_hz, entry in links.items():
        distance = []
        for band, chosen in bands.items():
            low = stub_frequency(band, chosen["var"], 0.3)
            high = stub_frequency(band, chosen["var"], 0.9)
            distance.append(abs(0.3 + (link_hz - low) * 0.6 / (high - low) - 0.6))
        assert abs(entry["vtune"] - 0.6) <= min(distance) + 0.02, (link_hz, entry)

    # the independent reading against the stub's own law
    kvco = figures(kvco_output, "kvco_mhz_v")
    assert len(kvco) == 32, kvco_output
    assert len(re.findall(r"^kvco_tb: band \d+ VAR \d+ ICUR \d+ KVCO", kvco_output, re.M)) == 16
    for band in range(16):
        law = [stub_kvco(band, bands[band]["var"], temp, vdd) for temp, vdd in EXTREMES]
        assert kvco[2 * band] == pytest.approx(min(law), abs=0.01)
        assert kvco[2 * band + 1] == pytest.approx(max(law), abs=0.01)
    assert all(200.0 <= value <= 400.0 for value in kvco), kvco

    margins = figures(kvco_output, "link_margin_mhz")
    assert len(margins) == 7, kvco_output
    for link_hz, margin in zip(LINKS, margins):
        band = links[link_hz]["band"]
        var_code = bands[band]["var"]
        law = min(min(stub_frequency(band, var_code, 1.0, temp, vdd) - link_hz,
                      link_hz - stub_frequency(band, var_code, 0.2, temp, vdd))
                  for temp, vdd in EXTREMES) / 1e6
        assert margin == pytest.approx(law, abs=0.01)
        assert margin > 0.0


def test_trim_names_a_band_with_no_code_in_the_window(images, parameters, tmp_path):
    codes = tmp_path / "trim_codes.txt"
    code, output = run(images["stub_trim"], f"+qvco_params={parameters}", f"+trim_codes={codes}",
                       "+stub_kvco_hz_v=150e6")
    assert code == 0, output
    lines = re.findall(r"^trim_tb: band (\d+) has no VAR code inside 200 to 400 MHz/V, "
                       r"VAR (\d) is nearest at (\S+) MHz/V$", output, re.M)
    assert len(lines) == 16, output
    bands, _ = read_codes(codes)
    for band, var_code, _ in lines:
        assert bands[int(band)]["var"] == int(var_code)
    assert all(entry["kvco"] < 200.0 for entry in bands.values())


def codes_text():
    lines = [f"band {band} var 4 icur {ICUR_TABLE[band]} kvco_mhz_v 300.000 "
             f"f03_hz 2400000000 f09_hz 2580000000" for band in range(16)]
    lines += [f"link {link_hz:.0f} band 8 vtune_est 0.6000" for link_hz in LINKS]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, change, message", [
    ("missing_file", None, "cannot open codes file"),
    ("unparsed_line", lambda text: text + "bands 3 var 4\n", "unparsed line"),
    ("garbled_number", lambda text: text.replace("band 3 var 4", "band 3 var x4"),
     "unparsed line"),
    ("short_line", lambda text: text.replace(" f09_hz 2580000000", "", 1), "unparsed line"),
    ("missing_band", lambda text: re.sub(r"^band 5 .*\n", "", text, flags=re.M),
     "band 5 has no code"),
    ("twice", lambda text: text + "band 5 var 3 icur 2 kvco_mhz_v 1 f03_hz 1 f09_hz 2\n",
     "band 5 appears twice"),
    ("wrong_icur", lambda text: text.replace("band 0 var 4 icur 1", "band 0 var 4 icur 2"),
     "in the icur table"),
    ("missing_link", lambda text: text.replace("link 2450000000 band 8 vtune_est 0.6000\n", ""),
     "no band for the link at 2450000000 Hz"),
])
def test_reading_rejects_a_bad_codes_file(images, parameters, tmp_path, name, change, message):
    codes = tmp_path / "trim_codes.txt"
    if change:
        codes.write_text(change(codes_text()))
    code, output = run(images["stub_kvco"], f"+qvco_params={parameters}", f"+trim_codes={codes}")
    assert code != 0, output
    assert message in output, output
    assert "kvco_mhz_v =" not in output, output


def test_reading_needs_the_icur_table(images, tmp_path):
    parameters = tmp_path / "qvco_params.txt"
    parameters.write_text(parameter_text().replace("icur_table", "# icur_table"))
    codes = tmp_path / "trim_codes.txt"
    codes.write_text(codes_text())
    for image in ["stub_kvco", "stub_trim"]:
        code, output = run(images[image], f"+qvco_params={parameters}", f"+trim_codes={codes}")
        assert code != 0, output
        assert "holds 0 icur_table lines" in output, output


# the whole sequence on the model

def test_trim_and_reading_on_the_model(parameters, tmp_path):
    trim_image = compile_image(tmp_path, "trim_tb", [MODEL, COUNTER, TRIM])
    kvco_image = compile_image(tmp_path, "kvco_tb", [MODEL, KVCO])
    codes, trim_output, kvco_output = trim_and_read(trim_image, kvco_image, parameters, tmp_path)
    assert "qvco_model:" not in trim_output + kvco_output
    bands, links = read_codes(codes)
    assert sorted(bands) == list(range(16))
    assert sorted(links) == LINKS
    assert all(entry["icur"] == ICUR_TABLE[band] for band, entry in bands.items())
    kvco = figures(kvco_output, "kvco_mhz_v")
    assert len(kvco) == 32, kvco_output
    assert all(200.0 <= value <= 400.0 for value in kvco), kvco_output
    margins = figures(kvco_output, "link_margin_mhz")
    assert len(margins) == 7 and all(margin > 0.0 for margin in margins), kvco_output


def test_document_holds_the_icur_table():
    text = DOCUMENT.read_text()
    start = text.index("   * - BAND\n     - ICUR\n")
    rows = re.findall(r"^   \* - (\d+) to (\d+)\n     - (\d+)$", text[start:], re.M)
    listed = {}
    for first, last, code in rows:
        for band in range(int(first), int(last) + 1):
            listed[band] = int(code)
    assert listed == dict(enumerate(ICUR_TABLE))
