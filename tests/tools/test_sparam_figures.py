# sparam_figures.py

import math

import numpy as np
import pytest

from harness import figures, fails, write_table

FREQUENCY = np.arange(10, 151) * 1e8
OMEGA = 2 * np.pi * FREQUENCY
GHZ = FREQUENCY / 1e9
IN_BAND = (FREQUENCY >= 3.1e9) & (FREQUENCY <= 10.6e9)
DELAY = 100e-12


def write_state(path, s11, s21, s12, s22):
    columns = {"frequency": FREQUENCY}
    for name, values in (("s11", s11), ("s21", s21), ("s12", s12), ("s22", s22)):
        values = np.broadcast_to(np.asarray(values, dtype=complex), FREQUENCY.shape)
        columns[f"{name}_re"] = values.real
        columns[f"{name}_im"] = values.imag
    return write_table(path, columns)


def delay_line(spread):
    # curve the phase so that the group delay rises by spread across the band
    curvature = spread / (2 * 2 * np.pi * (10.6e9 - 3.1e9))
    return np.exp(-1j * (OMEGA * DELAY + curvature * OMEGA ** 2))


def run_pair(tmp_path, on, off):
    return figures("sparam_figures.py", "--on", write_state(tmp_path / "on.txt", *on),
                   "--off", write_state(tmp_path / "off.txt", *off))


@pytest.mark.parametrize("sign", [1, -1])
def test_attenuator_and_delay_line(tmp_path, sign):
    # build both states, worse out of the band than in it
    loss_on = 10 ** (-0.5 * GHZ / 20)
    loss_off = 10 ** ((-6 + 0.2 * GHZ) / 20)
    s11_on = np.where(IN_BAND, 0.1, 0.9)
    s11_off = np.where(IN_BAND, 0.2, 0.9)
    line = delay_line(10e-12)

    # offset the off state by 2 deg at the top of the band, growing with f squared
    top = 2 * np.pi * 10.6e9
    curvature = sign * np.radians(2.0) / top ** 2
    on = (s11_on, loss_on * line, 0.01, 0.1)
    off = (s11_off, -loss_off * line * np.exp(1j * curvature * OMEGA ** 2), 0.01, 0.1)

    # widen or narrow the off group delay spread by the slope of the offset
    spread_off = 10e-12 - 2 * curvature * (top - 2 * np.pi * 3.1e9)
    assert (spread_off > 10e-12) == (sign < 0)

    # compare with the answers at the band edges
    result = run_pair(tmp_path, on, off)
    assert result["sds21_min_db"] == pytest.approx(-6 + 0.2 * 3.1, abs=1e-4)
    assert result["sds21_max_db"] == pytest.approx(-0.5 * 3.1, abs=1e-4)
    assert result["phase_error_deg"] == pytest.approx(2.0, abs=1e-4)
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert result["gd_var_ps"] == pytest.approx(max(10e-12, spread_off) * 1e12, abs=1e-3)


def test_exact_inversion_has_no_phase_error(tmp_path):
    line = 0.5 * delay_line(0)
    result = run_pair(tmp_path, (0.1, line, 0.01, 0.1), (0.1, -line, 0.01, 0.1))
    assert result["phase_error_deg"] == pytest.approx(0, abs=1e-6)
    assert result["gd_var_ps"] == pytest.approx(0, abs=1e-6)
    assert result["sds21_min_db"] == pytest.approx(result["sds21_max_db"], abs=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_edwards_sinsky_mu(tmp_path, swap):
    # on: delta = 0.5j * 0.3 - 0.1 * 2 = -0.2 + 0.15j, s22 - delta * conj(s11) = 0.225 - 0.1j
    on = (0.5j, 2, 0.1, 0.3)
    expected = (1 - 0.25) / (math.hypot(0.225, 0.1) + 0.1 * 2)

    # off: delta = 0.15j + 0.1, s22 - delta * conj(s11) = 0.225 + 0.05j, a higher mu
    off = (0.5j, -2, 0.05, 0.3)
    assert (1 - 0.25) / (math.hypot(0.225, 0.05) + 0.05 * 2) > expected + 0.5

    result = run_pair(tmp_path, off, on) if swap else run_pair(tmp_path, on, off)
    assert result["mu_min"] == pytest.approx(expected, rel=1e-5)


def test_mu_counts_frequencies_outside_the_band(tmp_path):
    s11 = np.where(FREQUENCY == 1e9, 0.9, 0.5j)
    result = run_pair(tmp_path, (s11, 2, 0.1, 0.3), (0.5j, -2, 0.05, 0.3))
    delta = 0.9 * 0.3 - 0.1 * 2
    assert result["mu_min"] == pytest.approx((1 - 0.81) / (abs(0.3 - delta * 0.9) + 0.2), rel=1e-5)


def test_band_outside_the_data_fails(tmp_path):
    on = write_state(tmp_path / "on.txt", 0.1, 0.5, 0.01, 0.1)
    off = write_state(tmp_path / "off.txt", 0.1, -0.5, 0.01, 0.1)
    fails("sparam_figures.py", "--on", on, "--off", off, "--band", "3.1e9:20e9", message="outside the data")


def test_different_frequencies_fail(tmp_path):
    on = write_state(tmp_path / "on.txt", 0.1, 0.5, 0.01, 0.1)
    columns = {"frequency": FREQUENCY * 1.01}
    columns.update({f"{name}_{part}": np.full(FREQUENCY.shape, 0.1)
                    for name in ("s11", "s21", "s12", "s22") for part in ("re", "im")})
    off = write_table(tmp_path / "off.txt", columns)
    fails("sparam_figures.py", "--on", on, "--off", off, message="different frequencies")


def test_zero_transmission_fails(tmp_path):
    on = write_state(tmp_path / "on.txt", 0.1, np.where(FREQUENCY == 5e9, 0, 0.5), 0.01, 0.1)
    off = write_state(tmp_path / "off.txt", 0.1, -0.5, 0.01, 0.1)
    fails("sparam_figures.py", "--on", on, "--off", off, message="s21 is zero")
