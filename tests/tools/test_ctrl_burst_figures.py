# ctrl_burst_figures.py

import numpy as np
import pytest

from harness import fails, figures, write_table

FIRST = 5e-9
PERIOD = 5e-9
DELAY = 300e-12
WIDTH = 40e-12
PATTERN = "101101"
TIME = np.arange(0, 34e-9, 2e-12)


def monocycle(centre):
    x = (TIME - centre) / WIDTH
    return x * np.exp(-x ** 2 / 2)


def write_burst(path, gains=None, en_from=1, mute_span=(2, 4), columns=None):
    # pulses 0 and 1 sit before the release, 5 after the mute, each output scaled by its gain
    signs = [1 if bit == "1" else -1 for bit in PATTERN]
    if gains is None:
        gains = [0.01 if not mute_span[0] <= index <= mute_span[1] else 1.0 for index in range(len(PATTERN))]
    vs = np.zeros_like(TIME)
    outd = np.zeros_like(TIME)
    for index, sign in enumerate(signs):
        centre = FIRST + index * PERIOD
        vs += 0.2 * monocycle(centre)
        outd += 0.1 * sign * gains[index] * monocycle(centre + DELAY)

    # edges in the gaps, 1.25 ns after an impulse
    en = np.where(TIME > FIRST + (en_from - 1) * PERIOD + 1.25e-9, 1.2, 0.0)
    mute_low = (TIME > FIRST + (mute_span[0] - 1) * PERIOD + 1.25e-9) & (TIME < FIRST + mute_span[1] * PERIOD + 1.25e-9)
    mute = np.where(mute_low, 0.0, 1.2)
    pol = np.zeros_like(TIME)
    table = {"time": TIME, "vs": vs, "outd": outd, "pol": pol, "mute": mute, "en": en}
    if columns:
        table = {name: table[name] for name in columns}
    return write_table(path, table)


def arguments(path, pattern=PATTERN):
    return ["--table", path, "--first", FIRST, "--period", PERIOD, "--pattern", pattern, "--step", 2e-12]


def test_gated_burst_is_clean(tmp_path):
    result = figures("ctrl_burst_figures.py", *arguments(write_burst(tmp_path / "burst.txt")))
    assert result["passed_pulses"] == 3
    assert result["wrong_pulses"] == 0
    assert result["leaked_pulses"] == 0
    assert result["corr_min"] == pytest.approx(1, abs=1e-3)
    assert result["leak_max"] == pytest.approx(0.01, abs=1e-3)


def test_wrong_pattern_bit_is_a_wrong_pulse(tmp_path):
    # flip the expected sign of pulse 3, which is passed
    result = figures("ctrl_burst_figures.py", *arguments(write_burst(tmp_path / "burst.txt"), pattern="101001"))
    assert result["wrong_pulses"] == 1
    assert result["corr_min"] < 0.5


def test_pattern_of_a_muted_pulse_is_not_judged(tmp_path):
    result = figures("ctrl_burst_figures.py", *arguments(write_burst(tmp_path / "burst.txt"), pattern="001101"))
    assert result["wrong_pulses"] == 0


@pytest.mark.parametrize("leaky", [0, 5])
def test_leak_is_found_first_or_last(tmp_path, leaky):
    gains = [0.01, 0.01, 1.0, 1.0, 1.0, 0.01]
    gains[leaky] = 0.5
    result = figures("ctrl_burst_figures.py", *arguments(write_burst(tmp_path / "burst.txt", gains=gains)))
    assert result["leaked_pulses"] == 1
    assert result["leak_max"] == pytest.approx(0.5, abs=0.01)


def test_leak_is_relative_to_the_passed_pulses(tmp_path):
    # halve the passed pulses, so a 0.08 leak becomes 0.16 of them
    gains = [0.08, 0.01, 0.5, 0.5, 0.5, 0.01]
    result = figures("ctrl_burst_figures.py", *arguments(write_burst(tmp_path / "burst.txt", gains=gains)))
    assert result["leaked_pulses"] == 1
    assert result["leak_max"] == pytest.approx(0.16, abs=0.005)


def test_passed_pulse_cut_in_half_is_wrong(tmp_path):
    path = write_burst(tmp_path / "burst.txt")
    data = np.loadtxt(path, skiprows=1)
    centre = FIRST + 3 * PERIOD + DELAY
    data[(data[:, 0] > centre) & (data[:, 0] < centre + 2e-9), 2] = 0.0
    write_table(path, dict(zip(["time", "vs", "outd", "pol", "mute", "en"], data.T)))
    result = figures("ctrl_burst_figures.py", *arguments(path))
    assert result["wrong_pulses"] == 1
    assert result["corr_min"] == pytest.approx(np.sqrt(0.5), abs=0.01)


def test_nothing_released_fails(tmp_path):
    path = write_burst(tmp_path / "burst.txt", mute_span=(7, 8))
    fails("ctrl_burst_figures.py", *arguments(path), message="no impulse meets EN high")


def test_bad_pattern_fails(tmp_path):
    path = write_burst(tmp_path / "burst.txt")
    fails("ctrl_burst_figures.py", *arguments(path, pattern="10x101"), message="--pattern must be")


def test_short_table_fails(tmp_path):
    path = write_burst(tmp_path / "burst.txt")
    fails("ctrl_burst_figures.py", *arguments(path, pattern="1011011"), message="the pulse windows span")


def test_missing_column_fails(tmp_path):
    path = write_burst(tmp_path / "burst.txt", columns=["time", "vs", "outd", "pol", "en"])
    fails("ctrl_burst_figures.py", *arguments(path), message="mute")


def test_missing_file_fails(tmp_path):
    fails("ctrl_burst_figures.py", *arguments(tmp_path / "none.txt"), message="cannot read")
