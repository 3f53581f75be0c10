# pol_window_figures.py

import numpy as np
import pytest

from harness import fails, figures, write_table

FIRST = 5e-9
PERIOD = 5e-9
DELAY = 20e-12
WIDTH = 25e-12
RAMP = 50e-12
STEPS = np.round(np.arange(-2.0, 1.05, 0.1), 2)
OFFSETS = np.repeat(STEPS, 2) * 1e-9


def slot(offset_ns, direction="rise"):
    # even impulses meet a rising edge, odd ones a falling edge
    index = int(np.argmin(np.abs(STEPS - offset_ns)))
    return 2 * index + (direction == "fall")


def monocycle(time, centre):
    x = (time - centre) / WIDTH
    return x * np.exp(-x ** 2 / 2)


def gaussian(time, centre):
    return np.exp(-((time - centre) / WIDTH) ** 2 / 2)


def write_scan(path, setup, hold, offsets=OFFSETS, echoes=None, forced=None, flat_pol=False, skip_edge=None):
    # setup and hold are (rise, fall); an impulse carries the new sign when its edge leads by
    # setup or more, the old one when it lags by hold or more, and an even pulse with no odd
    # part in between; forced sets +1 (new) or -1 (old) for single impulses
    count = len(offsets)
    time = np.arange(0, FIRST + count * PERIOD + 2e-9, 2e-12)
    vs = np.zeros_like(time)
    outd = np.zeros_like(time)
    edges = 0 * time
    for pulse, offset in enumerate(offsets):
        centre = FIRST + pulse * PERIOD
        vs += 0.2 * monocycle(time, centre)
        new_sign = 1 if pulse % 2 == 0 else -1
        if offset <= -setup[pulse % 2] + 1e-15:
            sign = new_sign
        elif offset >= hold[pulse % 2] - 1e-15:
            sign = -new_sign
        else:
            sign = 0
        if pulse in (forced or {}):
            sign = forced[pulse] * new_sign
        if sign:
            echo = (echoes or {}).get(pulse, 0)
            outd += 0.3 * sign * (monocycle(time, centre + DELAY) + echo * monocycle(time, centre + DELAY + 1e-9))
        else:
            outd += 0.3 * gaussian(time, centre + DELAY)
        if pulse != skip_edge:
            edges += np.clip((time - centre - offset) / RAMP + 0.5, 0, 1)

    # pol starts low, so the even impulses see a rising edge
    level = edges - 2 * np.floor(edges / 2)
    pol = 1.2 * (1 - np.abs(level - 1))
    if flat_pol:
        pol *= 0.05
    return write_table(path, {"time": time, "vs": vs, "outd": outd, "pol": pol})


def arguments(path, count=len(OFFSETS)):
    return ["--table", path, "--first", FIRST, "--period", PERIOD, "--count", count, "--step", 2e-12]


def window(path, *extra):
    return figures("pol_window_figures.py", *arguments(path), *extra)


@pytest.mark.parametrize("setup, hold, expected", [
    ((0.45e-9, 0.45e-9), (0.25e-9, 0.25e-9), (0.5, 0.5, 0.3, 0.3)),
    ((0.35e-9, 0.35e-9), (-0.15e-9, -0.15e-9), (0.4, 0.4, -0.1, -0.1)),
    ((1.0e-9, 1.0e-9), (0.9e-9, 0.9e-9), (1.0, 1.0, 0.9, 0.9)),
])
def test_scan_gives_the_window(tmp_path, setup, hold, expected):
    result = window(write_scan(tmp_path / "scan.txt", setup, hold))
    names = ("pol_setup_rise_ns", "pol_setup_fall_ns", "pol_hold_rise_ns", "pol_hold_fall_ns")
    assert [result[name] for name in names] == pytest.approx(expected, abs=1e-3)
    assert result["pol_setup_ns"] == pytest.approx(expected[0], abs=1e-3)
    assert result["pol_hold_ns"] == pytest.approx(expected[2], abs=1e-3)


@pytest.mark.parametrize("setup, hold, rise, fall", [
    ((0.65e-9, 0.35e-9), (-0.25e-9, 0.15e-9), (0.7, -0.2), (0.4, 0.2)),
    ((0.35e-9, 0.65e-9), (0.15e-9, -0.25e-9), (0.4, 0.2), (0.7, -0.2)),
])
def test_worst_edge_sets_the_window_in_both_orders(tmp_path, setup, hold, rise, fall):
    result = window(write_scan(tmp_path / "scan.txt", setup, hold))
    assert (result["pol_setup_rise_ns"], result["pol_hold_rise_ns"]) == pytest.approx(rise, abs=1e-3)
    assert (result["pol_setup_fall_ns"], result["pol_hold_fall_ns"]) == pytest.approx(fall, abs=1e-3)
    assert result["pol_setup_ns"] == pytest.approx(0.7, abs=1e-3)
    assert result["pol_hold_ns"] == pytest.approx(0.2, abs=1e-3)


def test_reversed_scan_gives_the_same_window(tmp_path):
    offsets = OFFSETS.reshape(-1, 2)[::-1].reshape(-1)
    result = window(write_scan(tmp_path / "scan.txt", (0.45e-9, 0.45e-9), (0.25e-9, 0.25e-9), offsets=offsets))
    assert result["pol_setup_ns"] == pytest.approx(0.5, abs=1e-3)
    assert result["pol_hold_ns"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("echo, expected_setup", [(0.4, 0.4), (0.6, 0.5)])
def test_threshold_is_a_correlation_of_0_9(tmp_path, echo, expected_setup):
    # expect 1 / sqrt(1 + echo^2) from an echo a nanosecond later, 0.928 passes and 0.857 fails
    path = write_scan(tmp_path / "scan.txt", (0.35e-9, 0.35e-9), (0.25e-9, 0.25e-9), echoes={slot(-0.4): echo})
    result = window(path)
    assert result["pol_setup_rise_ns"] == pytest.approx(expected_setup, abs=1e-3)
    assert result["pol_setup_fall_ns"] == pytest.approx(0.4, abs=1e-3)


def test_a_lone_failure_at_a_long_lead_sets_the_setup(tmp_path):
    # the falling edge at a 1.2 ns lead fails, so its window is taken from the next longer lead
    path = write_scan(tmp_path / "scan.txt", (0.45e-9, 0.45e-9), (0.25e-9, 0.25e-9),
                      echoes={slot(-1.2, "fall"): 2})
    result = window(path)
    assert result["pol_setup_fall_ns"] == pytest.approx(1.3, abs=1e-3)
    assert result["pol_setup_rise_ns"] == pytest.approx(0.5, abs=1e-3)
    assert result["pol_setup_ns"] == pytest.approx(1.3, abs=1e-3)


def test_lone_passes_inside_the_window_are_ignored(tmp_path):
    # impulses at a 0.2 ns lead and a 0.1 ns lag come out right by chance, and the window stays
    forced = {slot(-0.2): 1, slot(0.1, "fall"): -1}
    result = window(write_scan(tmp_path / "scan.txt", (0.45e-9, 0.45e-9), (0.25e-9, 0.25e-9), forced=forced))
    assert result["pol_setup_ns"] == pytest.approx(0.5, abs=1e-3)
    assert result["pol_hold_ns"] == pytest.approx(0.3, abs=1e-3)


def test_missing_table_fails(tmp_path):
    fails("pol_window_figures.py", *arguments(tmp_path / "none.txt"), message="cannot read")


def test_garbled_row_fails(tmp_path):
    path = write_scan(tmp_path / "scan.txt", (0.45e-9, 0.45e-9), (0.25e-9, 0.25e-9))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails("pol_window_figures.py", *arguments(path), message="non-numeric row")


def test_flat_pol_fails(tmp_path):
    path = write_scan(tmp_path / "scan.txt", (0.45e-9, 0.45e-9), (0.25e-9, 0.25e-9), flat_pol=True)
    fails("pol_window_figures.py", *arguments(path), message="pol never rises above 0.1 V")


def test_slot_without_an_edge_fails(tmp_path):
    path = write_scan(tmp_path / "scan.txt", (0.45e-9, 0.45e-9), (0.25e-9, 0.25e-9), skip_edge=10)
    fails("pol_window_figures.py", *arguments(path), message="POL edges in its slot")


def test_scan_that_does_not_bracket_fails(tmp_path):
    # every impulse flips, even at a 1 ns lag
    path = write_scan(tmp_path / "scan.txt", (-1.6e-9, -1.6e-9), (2e-9, 2e-9))
    fails("pol_window_figures.py", *arguments(path), message="does not bracket")


def test_short_scan_fails(tmp_path):
    path = write_scan(tmp_path / "scan.txt", (2.5e-9, 2.5e-9), (0.25e-9, 0.25e-9))
    fails("pol_window_figures.py", *arguments(path), message="no new sign after a rise of POL at the far end")
