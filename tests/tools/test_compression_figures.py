# compression_figures.py

import numpy as np
import pytest

from harness import figures, fails, write_table

FREQUENCY = 6e9
STEPS = np.arange(-20, 1.0)
STEP_TIME = 1e-9
START = 1e-9
TIME = np.arange(0, START + len(STEPS) * STEP_TIME + 0.5e-9, 1e-12)


def emf(dbm):
    # convert available power into 50 ohm to peak EMF
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def write_steps(path, drop_db):
    # step a tone through a 10 dB gain that drops by drop_db(input dBm)
    index = np.clip(np.floor((TIME - START) / STEP_TIME), 0, len(STEPS) - 1).astype(int)
    power = STEPS[index]
    source = emf(power) * np.sin(2 * np.pi * FREQUENCY * TIME)
    gain = 10 ** ((10 - drop_db(power)) / 20)
    output = emf(power) * gain * np.sin(2 * np.pi * FREQUENCY * TIME + 0.7)
    return write_table(path, {"time": TIME, "vs": source, "outd": output})


def arguments(path, steps="-20:0:1"):
    return ["--table", path, "--freq", FREQUENCY, "--steps", steps, "--step-time", STEP_TIME,
            "--start", START, "--settle", 0.2e-9]


def test_knee_at_minus_ten_dbm(tmp_path):
    # expect 1 dB at -10 + 1 / 0.3 from 0.3 dB of drop per dB above -10 dBm
    path = write_steps(tmp_path / "steps.txt", lambda dbm: 0.3 * np.clip(dbm + 10, 0, None))
    result = figures("compression_figures.py", *arguments(path))
    assert result["p1db_dbm"] == pytest.approx(-10 + 1 / 0.3, abs=0.01)
    assert result["gain_drop_db_top"] == pytest.approx(3.0, abs=0.01)


def test_steps_joined_to_their_flag(tmp_path):
    path = write_steps(tmp_path / "steps.txt", lambda dbm: 0.5 * np.clip(dbm + 5, 0, None))
    joined = arguments(path)
    joined[4:6] = ["--steps=-20:0:1"]
    for argv in (arguments(path), joined):
        assert figures("compression_figures.py", *argv)["p1db_dbm"] == pytest.approx(-3.0, abs=0.01)


def test_no_compression_reports_the_top_step(tmp_path):
    path = write_steps(tmp_path / "steps.txt", lambda dbm: 0.02 * (dbm + 20))
    result = figures("compression_figures.py", *arguments(path), "--allow-above")
    assert result["p1db_dbm"] == pytest.approx(0, abs=0.01)
    assert result["p1db_above"] == 1
    assert result["gain_drop_db_top"] == pytest.approx(0.4, abs=0.01)


def test_no_compression_fails_without_allow_above(tmp_path):
    path = write_steps(tmp_path / "steps.txt", lambda dbm: 0.02 * (dbm + 20))
    fails("compression_figures.py", *arguments(path), message="no 1 dB compression up to")


def test_step_list_off_by_two_db_fails(tmp_path):
    path = write_steps(tmp_path / "steps.txt", lambda dbm: 0 * dbm)
    fails("compression_figures.py", *arguments(path, "-22:-2:1"), message="step 0 measures -20.00 dBm")
