# burst_figures.py

import math

import numpy as np
import pytest

from harness import figures, fails, run_tool, write_table

FIRST = 5e-9
PERIOD = 5e-9
COUNT = 4
DELAY = 300e-12
WIDTH = 40e-12
TIME = np.arange(0, 24e-9, 2e-12)


def monocycle(centre):
    x = (TIME - centre) / WIDTH
    return x * np.exp(-x ** 2 / 2)


def write_burst(path, signs=None, echoes=None, pol_high=1.2, invert_pol=False):
    # sum source pulses of one sign and delayed output pulses signed by pol
    signs = signs or [1, -1] * (COUNT // 2)
    echoes = echoes or [0] * COUNT
    vs = np.zeros_like(TIME)
    outd = np.zeros_like(TIME)
    for pulse in range(COUNT):
        centre = FIRST + pulse * PERIOD
        vs += 0.2 * monocycle(centre)
        outd += 0.3 * signs[pulse] * (monocycle(centre + DELAY) + echoes[pulse] * monocycle(centre + DELAY + 1e-9))

    # switch pol halfway between pulses, high for the even ones
    index = np.clip(np.floor((TIME - FIRST + PERIOD / 2) / PERIOD), 0, COUNT - 1)
    high = (index % 2 == 0) != invert_pol
    pol = np.where(high, pol_high, 0.0)
    return write_table(path, {"time": TIME, "vs": vs, "outd": outd, "pol": pol})


def arguments(path, count=COUNT):
    return ["--table", path, "--first", FIRST, "--period", PERIOD, "--count", count, "--step", 2e-12]


def burst(path, *extra):
    return figures("burst_figures.py", *arguments(path), *extra)


def test_right_pulses_correlate_fully(tmp_path):
    result = run_tool("burst_figures.py", *arguments(write_burst(tmp_path / "burst.txt")))
    assert result.returncode == 0
    assert result.figures["pulses_right"] == COUNT
    assert result.figures["corr_min"] == pytest.approx(1, abs=1e-3)
    assert result.stderr.count("delay 300 ps") == COUNT


def test_one_flipped_pulse_is_wrong(tmp_path):
    result = burst(write_burst(tmp_path / "burst.txt", signs=[1, -1, -1, -1]))
    assert result["pulses_right"] == COUNT - 1

    # expect the side lobe of the monocycle autocorrelation, 2 exp(-1.5) at sqrt(6) widths off the peak
    assert result["corr_min"] == pytest.approx(2 * math.exp(-1.5), abs=0.005)


def test_inverted_pol_makes_every_pulse_wrong(tmp_path):
    result = burst(write_burst(tmp_path / "burst.txt", invert_pol=True))
    assert result["pulses_right"] == 0


@pytest.mark.parametrize("echo, right", [(0.75, COUNT), (2, COUNT - 1)])
def test_echo_lowers_the_correlation(tmp_path, echo, right):
    # expect 1 / sqrt(1 + echo^2) from an echo a nanosecond later, and a wrong pulse below 0.5
    result = burst(write_burst(tmp_path / "burst.txt", echoes=[0, echo, 0, 0]))
    assert result["pulses_right"] == right
    assert result["corr_min"] == pytest.approx(1 / math.sqrt(1 + echo ** 2), abs=0.002)


def test_delay_beyond_the_search_lowers_the_correlation(tmp_path):
    result = burst(write_burst(tmp_path / "burst.txt"), "--max-delay", 100e-12)
    assert result["pulses_right"] == 0
    assert result["corr_min"] < 0.5


def test_flat_pol_fails(tmp_path):
    path = write_burst(tmp_path / "burst.txt", pol_high=0.05)
    fails("burst_figures.py", *arguments(path), message="pol never rises above 0.1 V")


def test_windows_beyond_the_table_fail(tmp_path):
    path = write_burst(tmp_path / "burst.txt")
    fails("burst_figures.py", *arguments(path, COUNT + 1), message="the pulse windows span")
