import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import pnoise
import waveform

TOOLS = Path(__file__).resolve().parent.parent / "tools"

# tank of the test oscillator: 3 nH split in two halves, Q = 10 at 2.45 GHz
INDUCTANCE = 3e-9
CAPACITANCE = 1.406e-12
RESISTANCE = 461.8
GAIN = 1.2
LIMIT = 0.5
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
OFFSET = 1e6

STEP = 2e-12
STOP = 60e-9
START = 20e-9
BAND = (2.3e9, 2.6e9)
INDUCTORS = ["l.xdut.l1", "l.xdut.l2"]


def tank_deck(path, resistance=RESISTANCE):
    # the tanh conductance and the common-mode returns are noiseless, so R alone makes noise
    transconductance = GAIN / resistance
    path.write_text(f"""rlc tank oscillator
.subckt tank p n
l1 p mid {INDUCTANCE / 2:g}
l2 mid n {INDUCTANCE / 2:g}
c1 p n {CAPACITANCE:g}
r1 p n {resistance:g}
b1 p n i=-{transconductance * LIMIT:g}*tanh((v(p)-v(n))/{LIMIT:g})
rcp p 0 1g noisy=0
rcn n 0 1g noisy=0
.ends
xdut tp tn tank
""")
    return path


def setup_for(tmp_path, charge=0.5e-15, inductors=INDUCTORS, name="runs", **extra):
    circuit = tank_deck(tmp_path / "tank.cir").read_text()
    return pnoise.Setup(
        circuit=circuit, tanks=[("tp", "tn")], inductors=inductors, step=STEP, stop=STOP,
        charge=charge, noise_band=BAND, workdir=tmp_path / name, record_start=START,
        start_ic={"tp": 0.2, "tn": -0.2}, start_uic=True, jobs=2, **extra)


def tank_amplitude(raw):
    """Amplitude over the last ten cycles of a run's raw file."""
    vectors = pnoise.read_raw(raw)
    signal = vectors["v(tp)"] - vectors["v(tn)"]
    time = vectors["time"]
    rising = waveform.crossings(time, signal)
    window = (time >= rising[-11]) & (time <= rising[-1])
    return (signal[window].max() - signal[window].min()) / 2


@pytest.mark.parametrize("mode", ["uic", "sequence"])
def test_rlc_tank_matches_closed_form(tmp_path, mode):
    # A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators",
    # section on the LC oscillator example: with a sinusoidal ISF (rms 1/sqrt 2), q_max = C V0
    # and the resistor's 4kT/R across the tank,
    #   L(dw) = 10 log10( kT / (R C^2 V0^2 dw^2) ),
    # which is Leeson's formula with F = 1.
    setup = setup_for(tmp_path, restart_mode=mode)
    result = pnoise.estimate(setup)
    raw = "settle/settle.raw" if mode == "uic" else "saved/run.raw"
    amplitude = tank_amplitude(setup.workdir / raw)
    omega = 2 * math.pi * OFFSET
    expected = 10 * math.log10(BOLTZMANN * KELVIN / (
        RESISTANCE * CAPACITANCE ** 2 * amplitude ** 2 * omega ** 2))
    print(f"estimate {result.phase_noise_dbc:.2f} dBc/Hz, closed form {expected:.2f} dBc/Hz")
    assert abs(result.phase_noise_dbc - expected) < 1.0
    assert result.carrier == pytest.approx(1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE)),
                                           rel=0.01)


def test_noise_density_is_resistor_noise(tmp_path):
    setup = setup_for(tmp_path)
    density, balance = pnoise.noise_density(setup, 0)
    assert density == pytest.approx(4 * BOLTZMANN * KELVIN / RESISTANCE, rel=0.005)
    assert abs(balance) < 1e-9


def test_density_follows_resistance(tmp_path):
    # a factor of 2 in R must move the estimate by 3 dB at the same amplitude ratio
    low = setup_for(tmp_path)
    high = setup_for(tmp_path, name="high")
    high.circuit = tank_deck(tmp_path / "high.cir", 2 * RESISTANCE).read_text()
    density_low, _ = pnoise.noise_density(low, 0)
    density_high, _ = pnoise.noise_density(high, 0)
    assert 10 * math.log10(density_low / density_high) == pytest.approx(3.01, abs=0.05)


def test_sensitivity_sign_and_size(tmp_path):
    setup = setup_for(tmp_path)
    result = pnoise.estimate(setup)
    sensitivity = result.tanks[0].sensitivity
    amplitude = tank_amplitude(setup.workdir / "settle" / "settle.raw")

    # phase 0 is the rising crossing: charge added there advances the phase
    assert sensitivity[0] > 0
    assert sensitivity[8] < 0
    assert abs(sensitivity[4]) < 0.1 * sensitivity[0]
    assert abs(sensitivity[12]) < 0.1 * sensitivity[0]
    peak = 1 / (CAPACITANCE * amplitude)
    assert np.max(np.abs(sensitivity)) == pytest.approx(peak, rel=0.05)
    phases = 2 * math.pi * np.arange(16) / 16
    assert np.corrcoef(sensitivity, np.cos(phases))[0, 1] > 0.999


def test_charge_small_enough_to_stay_linear(tmp_path):
    small = pnoise.estimate(setup_for(tmp_path, charge=0.25e-15, name="small"))
    large = pnoise.estimate(setup_for(tmp_path, charge=2e-15, name="large"))
    ratio = large.tanks[0].sensitivity_rms / small.tanks[0].sensitivity_rms
    assert ratio == pytest.approx(1.0, abs=0.01)
    assert abs(large.phase_noise_dbc - small.phase_noise_dbc) < 0.1


def restart_tracking(setup):
    saved = pnoise.settle(setup)
    time = saved["time"]
    signal = saved["v(tp)"] - saved["v(tn)"]
    frequency = pnoise.carrier(time, signal)
    rising = waveform.crossings(time, signal)
    index = int(np.argmin(np.abs(time - rising[-25])))
    state = pnoise.state_at(saved, index, setup)
    restarted = pnoise.restart(setup, "restart", state, ["0"], 22 / frequency)
    return pnoise.tracking(time, signal, restarted["time"],
                           restarted["v(tp)"] - restarted["v(tn)"], time[index], frequency, 20)


def test_restart_tracks_saved_run(tmp_path):
    tracked = restart_tracking(setup_for(tmp_path))
    assert tracked.cycles == 20
    assert tracked.phase_deg < 0.1
    assert tracked.amplitude < 1e-3


def test_restart_without_inductor_currents_does_not_track(tmp_path):
    tracked = restart_tracking(setup_for(tmp_path, inductors=[]))
    assert tracked.phase_deg > 0.1 or tracked.amplitude > 1e-3

    with pytest.raises(pnoise.EstimatorError, match="does not track"):
        pnoise.estimate(setup_for(tmp_path, inductors=[], name="estimate"))


def test_restart_with_one_inductor_current_does_not_track(tmp_path):
    with pytest.raises(pnoise.EstimatorError, match="does not track"):
        pnoise.estimate(setup_for(tmp_path, inductors=INDUCTORS[:1]))


def run_cli(tmp_path, circuit, *extra):
    command = [sys.executable, str(TOOLS / "pnoise.py"), str(circuit), "--tank", "tp,tn",
               "--inductor", INDUCTORS[0], "--inductor", INDUCTORS[1],
               "--step", str(STEP), "--stop", str(STOP), "--record-start", str(START),
               "--charge", "0.5e-15", "--band", str(BAND[0]), str(BAND[1]),
               "--start-ic", "tp=0.2", "--start-ic", "tn=-0.2", "--start-uic",
               "--jobs", "2", "--workdir", str(tmp_path / "cli"), *extra]
    return subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and " " not in name:
            values[name] = float(value)
    return values


def test_cli_prints_estimate(tmp_path):
    completed = run_cli(tmp_path, tank_deck(tmp_path / "tank.cir"))
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert set(values) == {"l_1mhz_dbc", "carrier_ghz", "track_phase_deg", "track_amplitude_pct"}
    assert -130 < values["l_1mhz_dbc"] < -115
    assert values["carrier_ghz"] == pytest.approx(2.45, rel=0.01)
    assert values["track_phase_deg"] < 0.1
    assert values["track_amplitude_pct"] < 0.1
    assert "estimate" in completed.stdout


def test_cli_missing_circuit_fails(tmp_path):
    completed = run_cli(tmp_path, tmp_path / "absent.cir")
    assert completed.returncode != 0
    assert "no such circuit file" in completed.stderr
    assert " = " not in completed.stdout


@pytest.mark.parametrize("line, cause", [
    ("r9 tp", "not a valid resistor"),
    ("x9 tp tn nosuchcell", "unknown subckt"),
    ("c9 tp tn 1p ]]", "unknown parameter"),
])
def test_cli_garbled_circuit_fails(tmp_path, line, cause):
    circuit = tank_deck(tmp_path / "tank.cir")
    circuit.write_text(circuit.read_text() + line + "\n")
    completed = run_cli(tmp_path, circuit)
    assert completed.returncode != 0
    assert cause in completed.stderr
    assert " = " not in completed.stdout


def test_circuit_with_analysis_rejected(tmp_path):
    setup = setup_for(tmp_path)
    setup.circuit += ".tran 1p 1n\n"
    with pytest.raises(pnoise.EstimatorError, match=".tran"):
        pnoise.estimate(setup)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(pnoise.EstimatorError, match="no raw file"):
        pnoise.read_raw(tmp_path / "absent.raw")


def test_garbled_raw_file_fails(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nthis is not a raw file\n")
    with pytest.raises(pnoise.EstimatorError, match="no data section"):
        pnoise.read_raw(text)

    setup = setup_for(tmp_path)
    pnoise.settle(setup)
    whole = (setup.workdir / "settle" / "settle.raw").read_bytes()
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(pnoise.EstimatorError, match="truncated"):
        pnoise.read_raw(truncated)


def test_tank_node_not_saved_fails(tmp_path):
    setup = setup_for(tmp_path)
    saved = pnoise.settle(setup)
    with pytest.raises(pnoise.EstimatorError, match="not saved"):
        pnoise.differential(saved, ("tp", "nowhere"))


@pytest.mark.parametrize("mode", ["snapshot", "sequence"])
def test_mode_agrees_with_uic_restart(tmp_path, mode):
    restored = pnoise.estimate(setup_for(tmp_path, name="uic"))
    other = pnoise.estimate(setup_for(tmp_path, name=mode, restart_mode=mode))
    # a snapshot restart, or an injected run before its first pulse, is the saved run
    assert other.tracking.phase_deg < 0.1
    assert other.tracking.amplitude < 1e-3
    assert abs(other.phase_noise_dbc - restored.phase_noise_dbc) < 0.1
    difference = other.tanks[0].sensitivity - restored.tanks[0].sensitivity
    assert np.max(np.abs(difference)) < 0.02 * np.max(np.abs(restored.tanks[0].sensitivity))


def test_sequence_run_too_short_fails(tmp_path):
    with pytest.raises(pnoise.EstimatorError, match="saved run too short"):
        pnoise.estimate(setup_for(tmp_path, restart_mode="sequence", pulses_per_run=16))


@pytest.mark.parametrize("order", [1, -1])
def test_rms_over_unequal_phases(order):
    # samples of cos at unequal spacing, in both orders: the rms of a cosine is 1/sqrt 2
    phases = np.array([0.0, 0.03, 0.06, 0.09, 0.2, 0.35, 0.5, 0.65, 0.8, 0.91, 0.94, 0.97])[::order]
    values = np.cos(2 * math.pi * phases)
    assert pnoise.rms_periodic(phases, values) == pytest.approx(1 / math.sqrt(2), rel=0.03)
    # a plain mean of squares would weight the crowded samples near phase 0 too much
    assert math.sqrt(np.mean(values ** 2)) > 1.05 / math.sqrt(2)


def test_spiceinit_copied_into_every_run(tmp_path):
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    setup = setup_for(tmp_path, spiceinit=folder)
    pnoise.estimate(setup)
    runs = [path for path in setup.workdir.iterdir() if path.is_dir()]
    assert len(runs) == 1 + 1 + 16 + 1
    for run in runs:
        assert (run / ".spiceinit").read_text() == "set num_threads=1\n"


def test_missing_spiceinit_fails(tmp_path):
    with pytest.raises(pnoise.EstimatorError, match="no .spiceinit"):
        pnoise.estimate(setup_for(tmp_path, spiceinit=tmp_path / "absent"))


def kit_oscillator(tmp_path, temperature=27):
    # NMOS cross-coupled pair of the kit's PSP devices on a tank with series-R inductors
    models = Path(os.environ.get("PDK_ROOT", "/absent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    library = models / "models" / "cornerMOSlv.lib"
    assert library.is_file(), f"{library}: kit models not found (PDK_ROOT)"
    folder = tmp_path / "init"
    folder.mkdir()
    osdi = models / "osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    circuit = f"""nmos cross-coupled lc oscillator
.lib {library} mos_tt
.options method=gear reltol=1e-4
.temp {temperature}
vdd vdd 0 1.2
la vdd ma 1.5n
ra ma tp 2.3
lb vdd mb 1.5n
rb mb tn 2.3
ct tp tn 1.2p
xm1 tp tn tail 0 sg13_lv_nmos w=20u l=0.5u ng=10
xm2 tn tp tail 0 sg13_lv_nmos w=20u l=0.5u ng=10
itail tail 0 3m
ctail tail 0 0.2p
"""
    return circuit, folder


def kit_setup(tmp_path, mode, temperature):
    circuit, folder = kit_oscillator(tmp_path, temperature)
    return pnoise.Setup(
        circuit=circuit, tanks=[("tp", "tn")], inductors=["la", "lb"], step=STEP, stop=60e-9,
        charge=2e-15, noise_band=BAND, workdir=tmp_path / "runs", record_start=30e-9,
        start_ic={"tp": 1.3, "tn": 1.1}, jobs=2, spiceinit=folder, restart_mode=mode)


@pytest.mark.parametrize("mode", ["uic", "snapshot"])
def test_kit_devices(tmp_path, mode):
    setup = kit_setup(tmp_path, mode, 27)
    if mode == "uic":
        # the PSP gate node behind the gate resistance is internal, so .ic can't set it
        try:
            result = pnoise.estimate(setup)
        except pnoise.EstimatorError as error:
            assert "internal device nodes not restored" in str(error)
            assert "#gp" in str(error)
        else:
            assert any(node.endswith("#gp") for node in result.unrestored)
    else:
        result = pnoise.estimate(setup)
        assert result.tracking.phase_deg < 0.1
        assert result.tracking.amplitude < 1e-3
        assert -140 < result.phase_noise_dbc < -100
        assert result.tanks[0].sensitivity[0] > 0


def test_kit_snapshot_at_105_c_does_not_track(tmp_path):
    # ngspice-45 resumes a snapshot with its devices at 27 C, so away from 27 C the restart
    # must be caught by the tracking check and give no estimate
    with pytest.raises(pnoise.EstimatorError, match="does not track"):
        pnoise.estimate(kit_setup(tmp_path, "snapshot", 105))


def test_kit_sequence_at_105_c(tmp_path):
    setup = kit_setup(tmp_path, "sequence", 105)
    setup.stop = 80e-9
    result = pnoise.estimate(setup)
    assert result.tracking.phase_deg < 0.1
    assert result.tracking.amplitude < 1e-3
    assert -140 < result.phase_noise_dbc < -100
    assert result.tanks[0].sensitivity[0] > 0


def test_cli_with_included_netlist(tmp_path):
    # the tank subcircuit comes from an included netlist, as the kit and macro netlists do
    whole = tank_deck(tmp_path / "whole.cir").read_text().splitlines()
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("\n".join(whole[1:-1]) + "\n")
    circuit = tmp_path / "top.cir"
    circuit.write_text(whole[0] + "\n" + whole[-1] + "\n")
    completed = run_cli(tmp_path, circuit, "--include", netlist)
    assert completed.returncode == 0, completed.stderr
    assert figures(completed.stdout)["l_1mhz_dbc"] == pytest.approx(-122.7, abs=0.5)

    completed = run_cli(tmp_path, circuit, "--include", tmp_path / "absent.spice")
    assert completed.returncode != 0
    assert "no such include file" in completed.stderr
