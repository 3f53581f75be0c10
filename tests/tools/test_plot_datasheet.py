# plot_datasheet.py

import numpy as np
import pytest

from harness import fails, run_tool, write_table

PLOTS = ("sds21.png", "phase.png", "s11.png", "burst.png", "wakeup.png")


def write_run(spec):
    # S-parameters of an ideal inverter, a two-pulse burst and a tone that switches on at 5 ns
    freq = np.logspace(8, np.log10(4e10), 60)
    for corner in ("tt", "slow", "fast"):
        for state, sign in (("on", 1), ("off", -1)):
            folder = spec / "sparam" / corner
            folder.mkdir(parents=True, exist_ok=True)
            columns = {"frequency": freq, "s11_re": 0.2 + 0 * freq, "s11_im": 0 * freq,
                       "s21_re": sign * 0.6 + 0 * freq, "s21_im": 0 * freq}
            write_table(folder / f"sparam_{state}.txt", columns)
        time = np.arange(0, 45e-9, 2e-12)
        folder = spec / "wakeup" / corner
        folder.mkdir(parents=True, exist_ok=True)
        on = time > 5e-9
        write_table(folder / "wakeup.txt", {"time": time, "vs": np.sin(2 * np.pi * 6.5e9 * time),
                                           "outd": 0.3 * on * np.sin(2 * np.pi * 6.5e9 * time), "en": 1.2 * on})
    time = np.arange(0, 40e-9, 2e-12)
    x = (time[:, None] - np.array([25e-9, 30e-9])) / 25e-12
    pulses = x * np.exp(-x ** 2 / 2) * np.array([1, -1])
    folder = spec / "burst" / "tt"
    folder.mkdir(parents=True)
    write_table(folder / "burst.txt", {"time": time, "vs": 0.2 * np.abs(pulses).sum(axis=1),
                                      "outd": 0.1 * pulses.sum(axis=1), "pol": 1.2 * (time < 27.5e-9)})


def test_every_plot_is_written_and_small(tmp_path):
    write_run(tmp_path / "spec")
    result = run_tool("plot_datasheet.py", "--spec", tmp_path / "spec", "--run-label", "test", "--out", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        size = (tmp_path / "out" / name).stat().st_size
        assert 1000 < size < 100_000, name


def test_tone_envelope_reads_the_amplitude():
    # expect 0.3 once the tone has run a period, and nothing before it starts
    from plot_datasheet import tone_envelope
    time = np.arange(0, 10e-9, 1e-12)
    values = 0.3 * (time > 5e-9) * np.sin(2 * np.pi * 6.5e9 * time) + 0.5 * (time > 5e-9)
    grid, shape = tone_envelope(time, values, 6.5e9)
    assert np.interp(8e-9, grid, shape) == pytest.approx(0.3, abs=0.003)
    assert np.interp(3e-9, grid, shape) == pytest.approx(0, abs=1e-6)


def test_missing_folder_fails(tmp_path):
    fails("plot_datasheet.py", "--spec", tmp_path / "none", "--run-label", "test", "--out", tmp_path / "out",
          message="is not a folder")


def test_missing_state_fails(tmp_path):
    write_run(tmp_path / "spec")
    (tmp_path / "spec" / "sparam" / "slow" / "sparam_off.txt").unlink()
    fails("plot_datasheet.py", "--spec", tmp_path / "spec", "--run-label", "test", "--out", tmp_path / "out",
          message="cannot read")


def test_flat_wakeup_fails(tmp_path):
    write_run(tmp_path / "spec")
    path = tmp_path / "spec" / "wakeup" / "fast" / "wakeup.txt"
    time = np.arange(0, 45e-9, 2e-12)
    write_table(path, {"time": time, "vs": 0 * time, "outd": 0 * time, "en": 1.2 * (time > 5e-9)})
    fails("plot_datasheet.py", "--spec", tmp_path / "spec", "--run-label", "test", "--out", tmp_path / "out",
          message="flat at the end")
