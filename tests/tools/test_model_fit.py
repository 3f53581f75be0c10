# model_fit.py

import math

import numpy as np
import pytest

from harness import write_table
import model_fit
from waveforms import ToolError

FREQUENCY = np.geomspace(3e9, 20e9, 60)
TONE = 6e9


def test_pole_zero_and_delay():
    response = model_fit.section(FREQUENCY, -0.7, 30e9, 15e9, 8e-12)
    fitted = model_fit.fit_section(FREQUENCY, response, True, "core")
    assert fitted["gain"] == pytest.approx(-0.7, rel=0.01)
    assert fitted["zero"] == pytest.approx(15e9, rel=0.02)
    assert fitted["pole"] == pytest.approx(30e9, rel=0.02)
    assert fitted["delay"] == pytest.approx(8e-12, abs=0.2e-12)


def test_pole_and_delay():
    response = model_fit.section(FREQUENCY, 0.5, 40e9, None, 3e-12)
    fitted = model_fit.fit_section(FREQUENCY, response, False, "converter")
    assert fitted["gain"] == pytest.approx(0.5, rel=0.01)
    assert fitted["pole"] == pytest.approx(40e9, rel=0.02)
    assert fitted["delay"] == pytest.approx(3e-12, abs=0.2e-12)


def test_response_beyond_one_section_fails():
    response = model_fit.section(FREQUENCY, 0.5, 5e9, None, 0) ** 3
    with pytest.raises(ToolError, match="the fit misses"):
        model_fit.fit_section(FREQUENCY, response, False, "converter")


def envelope_table(path, wake_delay, wake_tau, down_delay, down_tau):
    # tone from 0.5 ns, EN down at 2 ns and up again at 14 ns
    time = np.arange(0, 22e-9, 2e-12)
    en = np.interp(time, [0, 2e-9, 2.05e-9, 14e-9, 14.05e-9, 22e-9], [1.2, 1.2, 0, 0, 1.2, 1.2])
    fall = np.clip(time - 2.025e-9 - down_delay, 0, None)
    rise = np.clip(time - 14.025e-9 - wake_delay, 0, None)
    envelope = np.where(time < 14.025e-9, np.exp(-fall / down_tau), 1 - np.exp(-rise / wake_tau))
    source = np.where(time >= 0.5e-9, 0.05 * np.sin(2 * math.pi * TONE * time), 0)
    return write_table(path, {"time": time, "vs": source, "outd": 0.4 * envelope * source, "en": en})


def test_wake_and_powerdown(tmp_path):
    path = envelope_table(tmp_path / "envelope.txt", 0.8e-9, 0.4e-9, 3e-9, 0.25e-9)
    fitted = model_fit.wake_and_powerdown(str(path), TONE, 0.6, 5e-9)
    assert fitted["wake_delay"] == pytest.approx(0.8e-9, abs=0.05e-9)
    assert fitted["wake_time_constant"] == pytest.approx(0.4e-9, rel=0.08)
    assert fitted["powerdown_delay"] == pytest.approx(3e-9, abs=0.05e-9)
    assert fitted["powerdown_time_constant"] == pytest.approx(0.25e-9, rel=0.08)
    assert fitted["final_gain"] == pytest.approx(0.4, rel=0.01)


def test_output_left_at_the_rise_fails(tmp_path):
    path = envelope_table(tmp_path / "envelope.txt", 0.8e-9, 0.4e-9, 3e-9, 4e-9)
    with pytest.raises(ToolError, match="has not gone"):
        model_fit.wake_and_powerdown(str(path), TONE, 0.6, 5e-9)


def test_no_output_fails(tmp_path):
    path = envelope_table(tmp_path / "envelope.txt", 0.8e-9, 0.4e-9, 3e-9, 0.25e-9)
    lines = path.read_text().splitlines()
    columns = [line.split() for line in lines[1:]]
    silent = [" ".join(row[:2] + ["0"] + row[3:]) for row in columns]
    path.write_text("\n".join([lines[0]] + silent) + "\n")
    with pytest.raises(ToolError, match="no output"):
        model_fit.wake_and_powerdown(str(path), TONE, 0.6, 5e-9)


def step_table(path, rise_height, fall_height, tau=80e-12, delay=0.3e-9):
    # POL up at 2 ns and down at 5 ns, each output step after the quad drive crosses zero
    time = np.arange(0, 8e-9, 2e-12)
    pol = np.interp(time, [0, 2e-9, 2.05e-9, 5e-9, 5.05e-9, 8e-9], [0, 0, 1.2, 1.2, 0, 0])
    rise_time, fall_time = 2.026e-9 + delay, 5.026e-9 + delay
    drive = np.where((time >= rise_time) & (time < fall_time), 0.38, -0.38)
    output = np.zeros_like(time)
    for height, start in ((rise_height, rise_time), (fall_height, fall_time)):
        after = time >= start
        output[after] += height * np.exp(-(time[after] - start) / tau)
    return write_table(path, {"time": time, "outd": output, "drive": drive, "pol": pol})


@pytest.mark.parametrize("rise, fall", [(3e-3, -1e-3), (1e-3, -3e-3)])
def test_switching_step_takes_the_larger_edge(tmp_path, rise, fall):
    fitted = model_fit.switching_step(str(step_table(tmp_path / "step.txt", rise, fall)), 0.6, 2e-9)

    # either order gives +3 mV for a change of q from -1 to +1
    assert fitted["switch_height"] == pytest.approx(3e-3, rel=0.01)
    assert fitted["switch_time_constant"] == pytest.approx(80e-12, rel=0.05)
    assert fitted["switch_delay"] == pytest.approx(0.3e-9, abs=5e-12)


def test_switching_step_sign(tmp_path):
    fitted = model_fit.switching_step(str(step_table(tmp_path / "step.txt", -2e-3, 1e-3)), 0.6, 2e-9)
    assert fitted["switch_height"] == pytest.approx(-2e-3, rel=0.01)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ToolError, match="cannot read"):
        model_fit.switching_step(str(tmp_path / "missing.txt"), 0.6, 2e-9)


def test_garbled_table_fails(tmp_path):
    path = step_table(tmp_path / "step.txt", 3e-3, -1e-3)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[1], "nan")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ToolError, match="NaN"):
        model_fit.switching_step(str(path), 0.6, 2e-9)
