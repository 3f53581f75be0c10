# rewake_figures.py

import math

import numpy as np
import pytest

from harness import fails, figures, write_table

FREQUENCY = 6.5e9
TIME = np.arange(0, 60e-9, 2e-12)
PULSES = [(15e-9, 19e-9), (35e-9, 36e-9)]
GAIN = 0.5 * np.exp(1j * np.radians(30))


def settle(after, tau):
    return 1 - np.exp(-np.clip(after, 0, None) / tau)


def write_rewake(path, taus, final=(1, 1), columns=("time", "vs", "outd", "en")):
    # tone through a gain that is zero while en is low and recovers with its own time constant after each rise
    gain = np.full(TIME.shape, GAIN, dtype=complex)
    en = np.full(TIME.shape, 1.2)
    for index, ((fall, rise), tau) in enumerate(zip(PULSES, taus)):
        stop = PULSES[index + 1][0] if index + 1 < len(PULSES) else np.inf
        low = (TIME >= fall) & (TIME < rise)
        en[low] = 0
        gain[low] = 0
        after = (TIME >= rise) & (TIME < stop)
        gain[after] = GAIN * final[index] * settle(TIME[after] - rise, tau)
    vs = 0.1 * np.sin(2 * np.pi * FREQUENCY * TIME)
    outd = (0.1 * gain * np.exp(1j * 2 * np.pi * FREQUENCY * TIME)).imag
    data = {"time": TIME, "vs": vs, "outd": outd, "en": en}
    return write_table(path, {name: data[name] for name in columns})


def rewake(path):
    return figures("rewake_figures.py", "--table", path, "--freq", FREQUENCY, "--en-threshold", 0.6,
                   "--reference-from", 5e-9)


def one_db(tau):
    return -tau * math.log(1 - 10 ** (-1 / 20)) * 1e9


@pytest.mark.parametrize("taus", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_each_pulse_and_the_worst(tmp_path, taus):
    result = rewake(write_rewake(tmp_path / "t.txt", taus))
    assert result["wake_after_pulse0_ns"] == pytest.approx(one_db(taus[0]), abs=0.05)
    assert result["wake_after_pulse1_ns"] == pytest.approx(one_db(taus[1]), abs=0.05)
    assert result["wake_after_pulse_ns"] == pytest.approx(one_db(2e-9), abs=0.05)


def test_gain_not_back_fails(tmp_path):
    path = write_rewake(tmp_path / "t.txt", (1e-9, 1e-9), final=(1, 0.5))
    fails("rewake_figures.py", "--table", path, "--freq", FREQUENCY, "--en-threshold", 0.6,
          "--reference-from", 5e-9, message="gain not back")


def test_missing_column_fails(tmp_path):
    path = write_rewake(tmp_path / "t.txt", (1e-9, 1e-9), columns=("time", "vs", "outd"))
    fails("rewake_figures.py", "--table", path, "--freq", FREQUENCY, "--en-threshold", 0.6,
          "--reference-from", 5e-9, message="en")


def test_en_never_falling_fails(tmp_path):
    path = write_rewake(tmp_path / "t.txt", (1e-9, 1e-9))
    fails("rewake_figures.py", "--table", path, "--freq", FREQUENCY, "--en-threshold", 1.5,
          "--reference-from", 5e-9, message="en never falls")
