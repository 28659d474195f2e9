import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plots

VALUES = """row,where,value,unit,netlist
iq_error,slow sample 14,2.3346,deg,schematic
iq_error,slow sample 3,0.204,deg,schematic
iq_error,tt sample 7,1.65,deg,schematic
iq_error_stretch,slow sample 14,2.3346,deg,schematic
startup,slow,19.575,ns,schematic
"""


def kvco_log(bands=range(16), figures=2):
    lines = []
    for band in bands:
        values = [300.0 + band, 302.0 + band, 296.0 + band, 297.5 + band]
        lines.append(f"kvco_tb: band {band} VAR 4 ICUR 3 KVCO "
                     f"{values[0]:.1f}, {values[1]:.1f}, {values[2]:.1f}, {values[3]:.1f} MHz/V "
                     "at 0 C 1.08 V, 0 C 1.32 V, 105 C 1.08 V, 105 C 1.32 V")
        lines += [f"kvco_mhz_v = {min(values):.3f}", f"kvco_mhz_v = {max(values):.3f}"][:figures]
    lines.append("kvco_tb: link 2.30 GHz BAND 9 VAR 3 reaches 2.2124 to 2.4057 GHz")
    lines.append("link_margin_mhz = 87.408")
    lines.append("/work/main/model/kvco_tb.sv:205: $finish called at 36800000000 (1fs)")
    return "\n".join(lines) + "\n"


PNOISE_LOG = """pnoise: search BAND 6: 2.4526 GHz at 0.526 V
pnoise: isf term -114.02 dBc/Hz, white noise across the tanks
pnoise: fm term gates: 4.19 nV/sqrt(Hz) at 1 MHz, 412.00 MHz/V, -117.69 dBc/Hz
pnoise: fm term control: 9.95 nV/sqrt(Hz) at 1 MHz, 400.00 MHz/V, -116.29 dBc/Hz
pnoise: fm term top: 8.45 nV/sqrt(Hz) at 1 MHz (referred as a current), 670.00 MHz/V, -112.02 dBc/Hz
pnoise: fm term vbp: 4.70 nV/sqrt(Hz) at 1 MHz, 1128.00 MHz/V, -110.04 dBc/Hz
isf_dbc = -114.02
fm_vbp_dbc = -110.04
l_1mhz_dbc = -106.16
carrier_ghz = 2.452600
"""


def codes_text(bands=range(16)):
    lines = [f"band {band} var {2 + band // 6} icur {1 + band // 4} kvco_mhz_v 300.000 "
             f"f03_hz {2.6e9 - 3.5e7 * band:.0f} f09_hz {2.8e9 - 3.5e7 * band:.0f}"
             for band in bands]
    lines += [f"link {2.30e9 + 5e7 * link:.0f} band {9 - link} vtune_est 0.6000"
              for link in range(7)]
    return "\n".join(lines) + "\n"


# values.csv

def test_iq_samples_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    samples = plots.iq_samples(plots.read_values(path), path)
    assert samples == {"slow": [(3, 0.204), (14, 2.3346)], "tt": [(7, 1.65)]}


def test_iq_sample_without_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("iq_error,slow sample 14,2.3346", "iq_error,slow sample 14,", 1))
    with pytest.raises(plots.PlotError, match="slow sample 14"):
        plots.iq_samples(plots.read_values(path), path)


def test_values_without_iq_rows_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstartup,slow,19.575,ns,schematic\n")
    with pytest.raises(plots.PlotError, match="no iq_error row"):
        plots.iq_samples(plots.read_values(path), path)


def test_values_without_column_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\niq_error,slow sample 1,0.2\n")
    with pytest.raises(plots.PlotError, match="netlist"):
        plots.read_values(path)


# kvco log

def test_kvco_log(tmp_path):
    path = tmp_path / "kvco.log"
    path.write_text(kvco_log())
    bands = plots.read_kvco_log(path)
    assert sorted(bands) == list(range(16))
    assert bands[5].extremes == (305.0, 307.0, 301.0, 302.5)
    assert (bands[5].lowest, bands[5].highest) == (301.0, 307.0)
    assert (bands[5].var, bands[5].icur) == (4, 3)


def test_kvco_log_missing_figure_fails(tmp_path):
    path = tmp_path / "kvco.log"
    path.write_text(kvco_log(figures=1))
    with pytest.raises(plots.PlotError, match="1 kvco_mhz_v lines"):
        plots.read_kvco_log(path)


def test_kvco_log_missing_band_fails(tmp_path):
    path = tmp_path / "kvco.log"
    path.write_text(kvco_log(bands=[band for band in range(16) if band != 11]))
    with pytest.raises(plots.PlotError, match="BAND 11"):
        plots.read_kvco_log(path)


def test_kvco_log_figures_must_match_extremes(tmp_path):
    path = tmp_path / "kvco.log"
    path.write_text(kvco_log().replace("kvco_mhz_v = 296.000", "kvco_mhz_v = 250.000"))
    with pytest.raises(plots.PlotError, match="BAND 0"):
        plots.read_kvco_log(path)


# pnoise log

def test_pnoise_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(PNOISE_LOG)
    noise = plots.read_pnoise_log(path)
    assert noise.isf_dbc == -114.02
    assert noise.fm_dbc == {"gates": -117.69, "control": -116.29, "top": -112.02, "vbp": -110.04}
    assert noise.total_dbc == -106.16
    assert noise.carrier_ghz == 2.4526


def test_pnoise_log_lost_term_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("\n".join(line for line in PNOISE_LOG.splitlines()
                              if not line.startswith("pnoise: fm term top")))
    with pytest.raises(plots.PlotError, match="terms add up"):
        plots.read_pnoise_log(path)


def test_pnoise_log_without_total_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(PNOISE_LOG.replace("l_1mhz_dbc", "l_2mhz_dbc"))
    with pytest.raises(plots.PlotError, match="l_1mhz_dbc"):
        plots.read_pnoise_log(path)


def test_white_line_falls_20_db_a_decade():
    line = plots.white_line(-106.16, [1e5, 1e6, 1e7])
    assert np.allclose(line, [-86.16, -106.16, -126.16])


# codes, condition and the model bench's points

def test_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(codes_text())
    codes = plots.read_codes(path)
    assert codes[0] == (2, 1) and codes[8] == (3, 3) and codes[15] == (4, 4)
    assert len(codes) == 16


def test_codes_missing_band_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(codes_text(bands=range(15)))
    with pytest.raises(plots.PlotError, match="no code for BAND 15"):
        plots.read_codes(path)


def test_codes_unparsed_line_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(codes_text() + "band 3 var 2\n")
    with pytest.raises(plots.PlotError, match=r"codes.txt:24: unparsed"):
        plots.read_codes(path)


def test_condition(tmp_path):
    path = tmp_path / "condition.txt"
    path.write_text("tt 1.2 27.0\n")
    assert plots.read_condition(path) == ("tt", 1.2, 27.0)


def test_agreement_points(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("model: kvco_tb: band 0 VAR 2 ICUR 1 KVCO 345.0, 344.0, 343.0, 342.0 MHz/V\n"
                    "model: BAND 8, VAR 3, ICUR 3, VTUNE 0.3 V: model 2.25771 GHz, "
                    "transistors 2.25012 GHz\n"
                    "f_err_pct = 0.3373\n"
                    "model: BAND 8, VAR 3, ICUR 3, VTUNE 0.9 V: model 2.43811 GHz, "
                    "transistors 2.43102 GHz\n")
    points = plots.read_agreement(path)
    assert [(point.band, point.var, point.icur, point.vtune) for point in points] == [
        (8, 3, 3, 0.3), (8, 3, 3, 0.9)]
    assert points[1].model_ghz == 2.43811 and points[1].transistor_ghz == 2.43102


def test_agreement_without_points_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("model: kvco_tb: link 2.60 GHz BAND 2 VAR 2\n")
    with pytest.raises(plots.PlotError, match="did not finish"):
        plots.read_agreement(path)



def test_startup_post_and_figures(tmp_path):
    command = tmp_path / "post.log.cmd"
    command.write_text("cd /work/main && bash -e -o pipefail -c 'python3 tools/waveform.py startup "
                       "startup_band15.txt --edge 2.025e-9 --rename startup_ns=t90_ns && "
                       "python3 tools/waveform.py startup startup_band0.txt --edge 2.025e-9'\n")
    assert plots.read_startup_post(command) == [("startup_band15.txt", 2.025e-9),
                                                ("startup_band0.txt", 2.025e-9)]
    post = tmp_path / "post.log"
    post.write_text("t90_ns = 19.575\nband15_lead_sign = 1\nt90_ns = 12.8\n")
    assert plots.read_startup_figures(post) == [19.575, 12.8]


def test_startup_trace(tmp_path):
    # 1 GHz, growing with a 2 ns time constant from 2 ns, settled amplitude 0.4 V
    time = np.arange(0, 40e-9, 10e-12)
    envelope = 0.4 / (1 + 1e3 * np.exp(-np.clip(time - 2e-9, 0, None) / 2e-9))
    signal = envelope * np.sin(2 * math.pi * 1e9 * time + 0.3)
    path = tmp_path / "startup_band15.txt"
    rows = [" time v(ip)-v(in) v(qp)-v(qn)"]
    rows += [f" {t:.10e} {i:.10e} {q:.10e}" for t, i, q in
             zip(time, signal, envelope * np.sin(2 * math.pi * 1e9 * time - 1.27))]
    path.write_text("\n".join(rows) + "\n")
    trace = plots.startup_trace(path, 2e-9)
    assert trace.band == 15
    assert trace.final == pytest.approx(0.4, rel=0.01)
    # the envelope reaches 0.36 V near 2 ns x ln(9000) after the edge
    assert trace.delay == pytest.approx(2e-9 * math.log(9e3), abs=0.5e-9)


# folders and missing files

def test_missing_file_is_named(tmp_path):
    missing = tmp_path / "trim" / "kvco.log"
    with pytest.raises(plots.PlotError, match=r"trim/kvco.log: missing"):
        plots.read_kvco_log(missing)


def test_missing_bench_folder_is_named(tmp_path, capsys):
    (tmp_path / "qvco" / "spec").mkdir(parents=True)
    out = tmp_path / "plots"
    assert plots.main([str(tmp_path), "--out", str(out), "--only", "phase_noise"]) == 1
    error = capsys.readouterr().err
    assert "pnoise/slow_temp_105: missing" in error
    assert not (out / "SOURCES.txt").exists()


def test_missing_run_layout_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path), "--out", str(tmp_path / "plots")]) == 1
    assert "spec is a folder" in capsys.readouterr().err


def test_missing_kvco_corner_fails_before_drawing(tmp_path, capsys):
    for corner in ("tt", "fast"):
        folder = tmp_path / "qvco" / "spec" / "model" / corner / "trim"
        folder.mkdir(parents=True)
        (folder / "kvco.log").write_text(kvco_log())
    assert plots.main([str(tmp_path), "--out", str(tmp_path / "plots"),
                       "--only", "kvco_bands"]) == 1
    assert "model/slow: missing" in capsys.readouterr().err


def test_run_layouts(tmp_path):
    (tmp_path / "whole" / "qvco" / "spec").mkdir(parents=True)
    (tmp_path / "sim" / "spec").mkdir(parents=True)
    assert plots.open_run(tmp_path / "whole").spec == tmp_path / "whole" / "qvco" / "spec"
    assert plots.open_run(tmp_path / "sim").spec == tmp_path / "sim" / "spec"


def test_netlist_source(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench iq\n* qvco_core, extracted by "
                                          "Magic\n.subckt qvco_core ip0 in0\n")
    assert plots.netlist_source(tmp_path)[0] == "extracted core"
    (tmp_path / "cells.spice").write_text("* The cells of bench iq\n.subckt qvco_core ip0 in0\n")
    assert plots.netlist_source(tmp_path)[0] == "schematic"


def test_corner_label():
    assert plots.corner_label("slow") == "slow (ss, 1.08 V, 0 C)"
    assert plots.corner_label("slow_temp_105") == "slow (ss, 1.08 V, 105 C)"


def test_sources_keep_other_plots(tmp_path):
    path = tmp_path / "SOURCES.txt"
    plots.write_sources(path, {"iq_samples.png": ("build/signoff", ["qvco/spec/values.csv"]),
                               "freq_vtune.png": ("build/signoff", ["qvco/spec/model/tt/a"])})
    plots.write_sources(path, {"iq_samples.png": ("other", ["spec/values.csv"])})
    assert plots.read_sources(path) == {
        "freq_vtune.png": ("build/signoff", ["qvco/spec/model/tt/a"]),
        "iq_samples.png": ("other", ["spec/values.csv"])}
    assert path.read_text().startswith("freq_vtune.png from build/signoff\n")


@pytest.mark.parametrize("name", ["slow_temp_105", "slow_temp_105.0"])
def test_bench_at_temperature(tmp_path, name):
    (tmp_path / "spec" / "pnoise" / name).mkdir(parents=True)
    (tmp_path / "spec" / "pnoise" / "slow_temp_0").mkdir()
    run = plots.open_run(tmp_path)
    assert run.bench_at_temp("pnoise", "slow", 105.0).name == name
