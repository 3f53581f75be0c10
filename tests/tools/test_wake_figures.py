# wake_figures.py

import math

import numpy as np
import pytest

from harness import figures, fails, write_table

FREQUENCY = 6.5e9
TIME = np.arange(0, 30e-9, 2e-12)
EDGE = 5e-9
TAU = 2e-9


def write_wake(path, gain, falling=False):
    # ramp en through 0.6 V at EDGE and pass the tone through a complex gain
    en = np.interp(TIME, [EDGE - 0.1e-9, EDGE + 0.1e-9], [0, 1.2])
    if falling:
        en = 1.2 - en
    vs = 0.1 * np.sin(2 * np.pi * FREQUENCY * TIME)
    phasor = 0.1 * gain * np.exp(1j * 2 * np.pi * FREQUENCY * TIME)
    return write_table(path, {"time": TIME, "vs": vs, "outd": phasor.imag, "en": en})


def wake(path):
    return figures("wake_figures.py", "--table", path, "--freq", FREQUENCY, "--en-threshold", 0.6)


def after_edge():
    return np.clip(TIME - EDGE, 0, None)


def test_amplitude_settling(tmp_path):
    gain = 0.5 * np.exp(1j * np.radians(30)) * (1 - np.exp(-after_edge() / TAU))
    result = wake(write_wake(tmp_path / "wake.txt", gain))

    # expect 1 dB once 1 - exp(-t / tau) reaches 10^(-1/20)
    expected = -TAU * math.log(1 - 10 ** (-1 / 20))
    assert result["wake_ns"] == pytest.approx(expected * 1e9, abs=0.02)


def test_phase_settling(tmp_path):
    gain = 0.5 * np.exp(1j * np.radians(60) * np.exp(-after_edge() / TAU))
    result = wake(write_wake(tmp_path / "wake.txt", gain))

    # expect 10 deg once 60 exp(-t / tau) falls to 10
    assert result["wake_ns"] == pytest.approx(TAU * math.log(6) * 1e9, abs=0.02)


def test_settled_output_wakes_at_once(tmp_path):
    result = wake(write_wake(tmp_path / "wake.txt", np.full(TIME.shape, -0.5)))
    assert result["wake_ns"] == pytest.approx(0, abs=0.002)


def test_falling_en_fails(tmp_path):
    gain = 0.5 * (1 - np.exp(-after_edge() / TAU))
    path = write_wake(tmp_path / "wake.txt", gain, falling=True)
    fails("wake_figures.py", "--table", path, "--freq", FREQUENCY, "--en-threshold", 0.6,
          message="en never rises through 0.6 V")


def test_no_output_fails(tmp_path):
    path = write_wake(tmp_path / "wake.txt", np.zeros(TIME.shape))
    fails("wake_figures.py", "--table", path, "--freq", FREQUENCY, "--en-threshold", 0.6, message="no output")
