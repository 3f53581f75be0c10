# supply_figures.py

import numpy as np
import pytest

from harness import fails, figures, write_table

FREQUENCY = np.logspace(5, np.log10(20e9), 201)


def write_states(path, on, off):
    on = np.broadcast_to(np.asarray(on, dtype=complex), FREQUENCY.shape)
    off = np.broadcast_to(np.asarray(off, dtype=complex), FREQUENCY.shape)
    return write_table(path, {"frequency": FREQUENCY, "on_re": on.real, "on_im": on.imag,
                              "off_re": off.real, "off_im": off.imag})


def output_at(rejection_db, phase_deg=0.0):
    return 10 ** (-rejection_db / 20) * np.exp(1j * np.radians(phase_deg))


def dip(floor_db, worst_db, frequency):
    # one point at worst_db, every other point at floor_db
    index = np.argmin(np.abs(FREQUENCY - frequency))
    values = np.full(FREQUENCY.shape, output_at(floor_db), dtype=complex)
    values[index] = output_at(worst_db, 135.0)
    return values


@pytest.mark.parametrize("swap", [False, True])
def test_worst_state_and_frequency(tmp_path, swap):
    # pick the worse of two unequal dips, whichever state holds it
    first = dip(40, 27, 4e8)
    second = dip(40, 29, 1e8)
    on, off = (second, first) if swap else (first, second)
    result = figures("supply_figures.py", "--table", write_states(tmp_path / "supply.txt", on, off))
    assert result["psrr_min_db"] == pytest.approx(27, abs=1e-6)


def test_half_volt_output_is_six_decibels(tmp_path):
    # 0.5 V of differential output per volt of ripple is 6.02 dB, positive
    table = write_states(tmp_path / "supply.txt", -0.5j, 0.25)
    result = figures("supply_figures.py", "--table", table)
    assert result["psrr_min_db"] == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_points_outside_the_band_are_ignored(tmp_path):
    on = np.where(FREQUENCY < 1e6, 0.9, output_at(30))
    on = np.where(FREQUENCY > 10.6e9 * 1.01, 0.9, on)
    table = write_states(tmp_path / "supply.txt", on, output_at(33))
    result = figures("supply_figures.py", "--table", table, "--band", "1e6:10.6e9")
    assert result["psrr_min_db"] == pytest.approx(30, abs=1e-6)


def test_band_outside_the_data_fails(tmp_path):
    table = write_states(tmp_path / "supply.txt", output_at(30), output_at(30))
    fails("supply_figures.py", "--table", table, "--band", "1e6:40e9", message="outside the data")


def test_zero_output_fails(tmp_path):
    # an exact zero means the ripple source was never applied
    table = write_states(tmp_path / "supply.txt", output_at(30), np.where(FREQUENCY == FREQUENCY[50], 0, 0.01))
    fails("supply_figures.py", "--table", table, message="no output")


def test_missing_table_fails(tmp_path):
    fails("supply_figures.py", "--table", tmp_path / "absent.txt", message="cannot read")


def test_missing_state_fails(tmp_path):
    table = write_table(tmp_path / "supply.txt", {"frequency": FREQUENCY, "on_re": np.full(FREQUENCY.shape, 0.01),
                                                  "on_im": np.zeros(FREQUENCY.shape)})
    fails("supply_figures.py", "--table", table, message="has no column 'off_re'")


def test_nan_fails(tmp_path):
    table = write_states(tmp_path / "supply.txt", np.where(FREQUENCY == FREQUENCY[80], np.nan, 0.01), 0.01)
    fails("supply_figures.py", "--table", table, message="contains NaN")
