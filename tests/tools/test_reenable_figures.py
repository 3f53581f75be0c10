# reenable_figures.py

import numpy as np
import pytest

from harness import figures, fails, write_table

FIRST = 5e-9
PERIOD = 5e-9
DELAY = 300e-12
WIDTH = 40e-12
TIME = np.arange(0, 60e-9, 2e-12)
PULSES = [(14e-9, 18e-9), (39e-9, 43e-9)]
REFERENCE = 0.5

# impulses after each rise, before the next fall
AFTER = [[20e-9, 25e-9, 30e-9, 35e-9], [45e-9, 50e-9, 55e-9]]


def monocycle(centre):
    x = (TIME - centre) / WIDTH
    return x * np.exp(-x ** 2 / 2)


def write_reenable(path, gains=None, pulses=PULSES, reference=REFERENCE):
    # sum the source impulses and the delayed output impulses, each with its gain and the sign of pol
    gains = gains or [[REFERENCE] * len(centres) for centres in AFTER]
    chosen = {round(centre, 12): gain for centres, values in zip(AFTER, gains) for centre, gain in zip(centres, values)}
    vs = np.zeros_like(TIME)
    outd = np.zeros_like(TIME)
    for index, centre in enumerate(np.arange(FIRST, TIME[-1], PERIOD)):
        sign = 1 if index % 2 == 0 else -1
        gain = chosen.get(round(centre, 12), reference if centre < pulses[0][0] else 0.0)
        vs += 0.2 * monocycle(centre)
        outd += sign * gain * 0.2 * monocycle(centre + DELAY)

    # pol high for the even impulses, en low in each pulse
    index = np.clip(np.floor((TIME - FIRST + PERIOD / 2) / PERIOD), 0, None)
    pol = np.where(index % 2 == 0, 1.2, 0.0)
    en = np.full_like(TIME, 1.2)
    for fall, rise in pulses:
        en[(TIME > fall) & (TIME < rise)] = 0.0
    return write_table(path, {"time": TIME, "vs": vs, "outd": outd, "pol": pol, "en": en})


def reenable(path):
    return figures("reenable_figures.py", "--table", path, "--first", FIRST, "--period", PERIOD,
                   "--max-delay", 0.5e-9, "--step", 2e-12)


def test_low_gain_delays_the_wake(tmp_path):
    # expect the second impulse after the first rise, 7 ns, and the first after the second, 2 ns
    result = reenable(write_reenable(tmp_path / "t.txt", [[0.25, 0.5, 0.5, 0.5], [0.5, 0.5, 0.5]]))
    assert result["wake_after_pulse0_ns"] == pytest.approx(7, abs=0.01)
    assert result["wake_after_pulse1_ns"] == pytest.approx(2, abs=0.01)
    assert result["wake_after_pulse_ns"] == pytest.approx(7, abs=0.01)


def test_swapped_sign_is_not_back(tmp_path):
    result = reenable(write_reenable(tmp_path / "t.txt", [[0.5] * 4, [-0.5, 0.5, 0.5]]))
    assert result["wake_after_pulse0_ns"] == pytest.approx(2, abs=0.01)
    assert result["wake_after_pulse1_ns"] == pytest.approx(7, abs=0.01)


@pytest.mark.parametrize("gains, expected", [([[0, 0, 0.5, 0.5], [0.5] * 3], [12, 2]),
                                             ([[0.5] * 4, [0, 0, 0.5]], [2, 12])])
def test_worst_pulse_in_either_order(tmp_path, gains, expected):
    result = reenable(write_reenable(tmp_path / "t.txt", gains))
    assert [result["wake_after_pulse0_ns"], result["wake_after_pulse1_ns"]] == pytest.approx(expected, abs=0.01)
    assert result["wake_after_pulse_ns"] == pytest.approx(12, abs=0.01)


@pytest.mark.parametrize("db, wake", [(-0.9, 2), (-1.1, 7), (0.9, 2), (1.1, 7)])
def test_one_db_tolerance(tmp_path, db, wake):
    first = REFERENCE * 10 ** (db / 20)
    result = reenable(write_reenable(tmp_path / "t.txt", [[first, 0.5, 0.5, 0.5], [0.5] * 3]))
    assert result["wake_after_pulse0_ns"] == pytest.approx(wake, abs=0.01)


def test_a_later_bad_impulse_restarts_the_count(tmp_path):
    result = reenable(write_reenable(tmp_path / "t.txt", [[0.5, 0.25, 0.5, 0.5], [0.5] * 3]))
    assert result["wake_after_pulse0_ns"] == pytest.approx(12, abs=0.01)


def test_output_never_back_fails(tmp_path):
    path = write_reenable(tmp_path / "t.txt", [[0.5] * 4, [0.5, 0.5, 0.1]])
    fails("reenable_figures.py", "--table", path, "--first", FIRST, "--period", PERIOD, "--max-delay", 0.5e-9,
          message="output not back")


def test_en_never_falls_fails(tmp_path):
    path = write_reenable(tmp_path / "t.txt", pulses=[(70e-9, 80e-9)])
    fails("reenable_figures.py", "--table", path, "--first", FIRST, "--period", PERIOD, message="en never falls")


def test_inverted_reference_fails(tmp_path):
    path = write_reenable(tmp_path / "t.txt", reference=-0.5)
    fails("reenable_figures.py", "--table", path, "--first", FIRST, "--period", PERIOD, "--max-delay", 0.5e-9,
          message="wrong sign")
