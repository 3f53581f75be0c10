# biphase_model under Icarus Verilog and Verilator

import math
import os
import subprocess

import numpy as np
import pytest

from harness import CASES, ROOT, figures
from waveforms import read_table, tone_phasor

SOURCES = [os.path.join(ROOT, "model", "biphase_model.sv"), os.path.join(ROOT, "model", "bench", "model_tone_tb.sv")]
PARAMETERS = os.path.join(CASES, "model_params.txt")
FREQUENCY = 6e9
AMPLITUDE = 0.01


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    binary = tmp_path_factory.mktemp("icarus") / "tone.vvp"
    print("compile the model with Icarus Verilog", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + SOURCES, check=True, timeout=120)
    return ["vvp", "-n", str(binary)]


def run_model(command, folder, parameters=PARAMETERS, **settings):
    table = folder / "tone.txt"
    arguments = [f"+model_params={parameters}", f"+table={table}"]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    print("run:", " ".join(command + arguments), flush=True)
    process = subprocess.run(command + arguments, capture_output=True, text=True, timeout=300)
    return process, table


def tone(command, folder, **settings):
    process, table = run_model(command, folder, frequency=FREQUENCY, amplitude=AMPLITUDE, **settings)
    assert process.returncode == 0, process.stdout + process.stderr
    return read_table(str(table), ["time", "vs", "outd", "en", "pol"])


def expected_response():
    frequency = FREQUENCY
    response = 0.8 / (1 + 1j * frequency / 40e9)
    response *= 0.5 * (1 + 1j * frequency / 15e9) / (1 + 1j * frequency / 30e9)
    response *= 0.6 / (1 + 1j * frequency / 60e9)
    return response * np.exp(-2j * math.pi * frequency * 20e-12)


def measured_response(table, start, periods=30):
    source = tone_phasor(table["time"], table["vs"], FREQUENCY, start, periods, "vs")
    output = tone_phasor(table["time"], table["outd"], FREQUENCY, start, periods, "outd")
    return output / source


def test_gain_and_delay(icarus, tmp_path):
    table = tone(icarus, tmp_path, stop=20e-9)
    response = measured_response(table, 14e-9)
    expected = expected_response()
    assert abs(response) == pytest.approx(abs(expected), rel=0.005)
    assert math.degrees(np.angle(response / expected)) == pytest.approx(0, abs=1.0)


def test_pol_low_inverts(icarus, tmp_path):
    table = tone(icarus, tmp_path, stop=20e-9, pol_fall=0)
    ratio = measured_response(table, 14e-9) / expected_response()
    assert ratio.real == pytest.approx(-1, abs=0.01)


def test_mute_silences(icarus, tmp_path):
    table = tone(icarus, tmp_path, stop=20e-9, mute_rise=10e-9)

    # the quad state leaves 0.3 ns after the pin, then only the switching transient decays
    late = table["time"] > 12e-9
    assert np.max(np.abs(table["outd"][late])) < 1e-9
    before = (table["time"] > 8e-9) & (table["time"] < 10.29e-9)
    assert np.max(np.abs(table["outd"][before])) == pytest.approx(abs(expected_response()) * AMPLITUDE, rel=0.02)


def test_wake_time(icarus, tmp_path):
    tone(icarus, tmp_path, stop=30e-9, en_rise=5e-9)
    result = figures("wake_figures.py", "--table", tmp_path / "tone.txt", "--freq", FREQUENCY, "--en-threshold", 0.5)

    # 1 ns delay, then 1 dB once 1 - exp(-t / 0.5 ns) reaches 10^(-1/20)
    expected = 1.0 - 0.5 * math.log(1 - 10 ** (-1 / 20))
    assert result["wake_ns"] == pytest.approx(expected, abs=0.1)


def test_powerdown_decay(icarus, tmp_path):
    table = tone(icarus, tmp_path, stop=30e-9, en_fall=20e-9)
    full = abs(measured_response(table, 14e-9))

    # held for the 2 ns delay, then exp(-t / 0.5 ns)
    held = abs(measured_response(table, 20.2e-9, periods=9))
    late = np.max(np.abs(table["outd"][(table["time"] > 24e-9) & (table["time"] < 24.5e-9)]))
    assert held == pytest.approx(full, rel=0.01)
    assert late / (full * AMPLITUDE) == pytest.approx(math.exp(-4), rel=0.2)


@pytest.mark.parametrize("edge, sign", [("pol_rise", 1), ("pol_fall", -1)])
def test_switching_transient(icarus, tmp_path, edge, sign):
    settings = {"amplitude": 0, "stop": 12e-9, edge: 10e-9}
    process, table_path = run_model(icarus, tmp_path, **settings)
    assert process.returncode == 0, process.stdout + process.stderr
    table = read_table(str(table_path), ["time", "outd"])

    # a 2 mV step 0.3 ns after the pin, decaying with 50 ps
    after = table["time"] > 10e-9
    peak = np.argmax(np.abs(table["outd"][after]))
    assert table["outd"][after][peak] == pytest.approx(sign * 2e-3, rel=0.02)
    assert table["time"][after][peak] == pytest.approx(10.3e-9, abs=3e-12)
    later = np.interp(table["time"][after][peak] + 50e-12, table["time"], table["outd"])
    assert later == pytest.approx(sign * 2e-3 / math.e, rel=0.05)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines + ["no_such_value 1\n"], "is not a known 'name value' pair"),
    (lambda lines: [line for line in lines if not line.startswith("core_pole")], "has no value for core_pole"),
    (lambda lines: [line.replace("15e9", "15e9x") for line in lines], "is not a known 'name value' pair"),
    (lambda lines: [line.replace("0.8", "0.8 0.9") for line in lines], "is not a known 'name value' pair"),
])
def test_bad_parameters_stop(icarus, tmp_path, change, message):
    with open(PARAMETERS) as handle:
        lines = handle.readlines()
    path = tmp_path / "params.txt"
    path.write_text("".join(change(lines)))
    process, _ = run_model(icarus, tmp_path, parameters=path)
    assert process.returncode != 0
    assert message in process.stdout + process.stderr


def test_missing_parameter_file_stops(icarus, tmp_path):
    process, _ = run_model(icarus, tmp_path, parameters=tmp_path / "missing.txt")
    assert process.returncode != 0
    assert "cannot open" in process.stdout + process.stderr


def test_verilator_matches_icarus(icarus, tmp_path):
    objects = tmp_path / "verilator"
    print("compile the model with Verilator", flush=True)
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "model_tone_tb", "-Mdir",
                    str(objects), "-o", "tone"] + SOURCES, check=True, capture_output=True, timeout=600)
    settings = {"stop": 30e-9, "en_rise": 2e-9, "pol_rise": 12e-9, "en_fall": 25e-9}
    reference = tone(icarus, tmp_path, **settings)
    result = tone([str(objects / "tone")], tmp_path, **settings)
    assert np.array_equal(reference["time"], result["time"])
    assert np.max(np.abs(reference["outd"] - result["outd"])) < 1e-12
