# model_record.py

import math
import types

import numpy as np
import pytest

from harness import CASES, figures, fails, write_table
import model_record
from waveforms import ToolError, read_table

PARAMETERS = CASES + "/model_params.txt"
SIGMA = 24.5e-12


def flat_parameters(path, gain):
    # every pole and zero far above the band, no switching transient
    values = {"converter_gain": gain, "converter_pole": 1e13, "converter_delay": 10e-12, "core_gain": 1,
              "core_zero": 1e13, "core_pole": 1e13, "core_delay": 0, "buffer_gain": 1, "buffer_pole": 1e13,
              "buffer_delay": 0, "switch_delay": 0.3e-9, "switch_height": 0, "switch_time_constant": 50e-12,
              "wake_delay": 0, "wake_time_constant": 0.1e-9, "powerdown_delay": 0, "powerdown_time_constant": 1e-9}
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


def record(tmp_path, parameters, count=60):
    return figures("model_record.py", "--params", parameters, "--count", count, "--simulator", "icarus",
                   "--work", tmp_path / "work")


def test_flat_model_copies_every_pulse(tmp_path):
    result = record(tmp_path, flat_parameters(tmp_path / "params.txt", 0.5))
    assert result["sign_errors"] == 0
    assert result["corr_min"] == pytest.approx(1, abs=0.001)


def test_inverting_model_gives_sign_errors(tmp_path):
    result = record(tmp_path, flat_parameters(tmp_path / "params.txt", -0.5))
    assert result["sign_errors"] == 60


def test_record_and_plot_written(tmp_path):
    markdown, picture = tmp_path / "record.md", tmp_path / "spectrum.png"
    figures("model_record.py", "--params", PARAMETERS, "--count", 60, "--simulator", "icarus", "--work",
            tmp_path / "work", "--record", markdown, "--plot", picture, "--made-by", "make model-record")
    text = markdown.read_text()
    assert "`make model-record`" in text
    assert "| Sign errors | 0 |" in text
    assert picture.read_bytes()[:4] == b"\x89PNG"


def pulse_table(path, scales, signs, period=5e-9, first=5e-9):
    # monocycles of the given signs, each output pulse scaled and partly replaced by its own noise
    time = np.arange(0, first + len(scales) * period, 1e-12)
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    pol = np.zeros_like(time)
    generator = np.random.default_rng(5)
    for pulse, (scale, sign) in enumerate(zip(scales, signs)):
        centre = first + pulse * period
        shape = (time - centre) / SIGMA * np.exp(0.5 - ((time - centre) / SIGMA) ** 2 / 2)
        window = np.abs(time - centre) < period / 2
        source += 0.2 * shape
        noise = np.where(window, generator.normal(0, 1, len(time)), 0)
        noise *= math.sqrt(np.sum(shape ** 2) / np.sum(noise ** 2))
        output += sign * (scale * shape + math.sqrt(1 - scale ** 2) * noise) * 0.1
        pol[window] = 1 if sign > 0 else 0
    return write_table(path, {"time": time, "vs": source, "outd": output, "pol": pol})


@pytest.mark.parametrize("scales", [[1.0, 0.6, 0.9], [0.9, 1.0, 0.6]])
def test_worst_correlation_in_either_order(tmp_path, scales):
    path = pulse_table(tmp_path / "pulses.txt", scales, [1, -1, 1])
    arguments = types.SimpleNamespace(count=3, first=5e-9, period=5e-9, max_delay=0.1e-9)
    table = read_table(str(path), ["time", "vs", "outd", "pol"])
    correlations, sign_errors = model_record.pulse_statistics(table, arguments)
    assert sign_errors == 0
    assert np.min(correlations) == pytest.approx(0.6, abs=0.03)


def burst_spectrum(signs):
    time = np.arange(0, len(signs) * 5e-9, 2e-12)
    nearest = 2.5e-9 + 5e-9 * np.floor(time / 5e-9)
    shape = (time - nearest) / SIGMA * np.exp(0.5 - ((time - nearest) / SIGMA) ** 2 / 2)
    values = shape * np.asarray(signs)[np.floor(time / 5e-9).astype(int)]
    return model_record.spectrum(time, values)


def test_spectrum_of_random_signs():
    signs = np.where(np.random.default_rng(7).random(1000) > 0.5, 1, -1)
    result = model_record.spectrum_figures(*burst_spectrum(signs))

    # the monocycle peaks at 1 / (2 pi sigma) and is 10 dB down where x^2 exp(1 - x^2) = 0.1, x = f / peak;
    # the smoothed estimate of a random-sign burst keeps about 0.3 dB of noise, hence the edge tolerance
    peak = 1 / (2 * math.pi * SIGMA)
    assert result["peak_ghz"] == pytest.approx(peak / 1e9, abs=0.15)
    assert result["low_ghz"] == pytest.approx(0.1955 * peak / 1e9, abs=0.25)
    assert result["high_ghz"] == pytest.approx(2.2113 * peak / 1e9, abs=0.25)
    assert result["line_db"] < 10


def test_spectrum_of_fixed_signs_shows_lines():
    result = model_record.spectrum_figures(*burst_spectrum(np.ones(1000)))
    assert result["line_db"] > 20


def test_short_record_fails(tmp_path):
    fails("model_record.py", "--params", PARAMETERS, "--count", 12, "--simulator", "icarus", "--work",
          tmp_path / "work", message="too short")


def test_missing_parameters_fail(tmp_path):
    fails("model_record.py", "--params", tmp_path / "missing.txt", "--simulator", "icarus", "--work",
          tmp_path / "work", message="cannot read")


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(open(PARAMETERS).read().replace("core_zero 15e9", "core_zero fifteen"))
    fails("model_record.py", "--params", path, "--count", 4, "--simulator", "icarus", "--work", tmp_path / "work",
          message="is not a known 'name value' pair")
