# waveforms.py helpers

import math

import numpy as np
import pytest

from harness import write_raw, write_table
from waveforms import RawFile, ToolError, figure, parse_span, read_table, tone_phasor


def test_table_keeps_the_last_of_a_repeated_time(tmp_path):
    path = write_table(tmp_path / "table.txt", {"time": [0, 1, 1, 2], "VS": [5, 6, 7, 8]})
    table = read_table(path, ["time", "vs"])
    assert list(table["time"]) == [0, 1, 2]
    assert list(table["vs"]) == [5, 7, 8]


def test_rawfile_reads_only_its_first_plot(tmp_path):
    first = write_raw(tmp_path / "first.raw", {"time": [0, 1e-9, 2e-9], "v(Out)": [0, 0.5, 1.0]})
    second = write_raw(tmp_path / "second.raw", {"time": [0, 1e-9], "v(out)": [9, 9]})
    path = tmp_path / "both.raw"
    path.write_text(first.read_text() + second.read_text())
    raw = RawFile(path)
    assert "V(OUT)" in raw
    assert list(raw["v(out)"]) == [0, 0.5, 1.0]
    with pytest.raises(ToolError, match="has no vector 'v\\(in\\)'"):
        raw["v(in)"]


def test_tone_phasor_gives_peak_amplitude_and_phase():
    time = np.arange(0, 2e-9, 0.5e-12)
    values = 0.3 * np.cos(2 * np.pi * 6.5e9 * time + 0.4)
    phasor = tone_phasor(time, values, 6.5e9, 0.2e-9, 4, "tone")
    assert abs(phasor) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-3)


def test_spans_and_figures_refuse_bad_numbers(capsys):
    assert parse_span("1e-9:3e-9", "--window") == (1e-9, 3e-9)
    for text in ("3:1", "1:nan", "1-3"):
        with pytest.raises(ToolError, match="--window"):
            parse_span(text, "--window")
    with pytest.raises(ToolError, match="is not a finite number"):
        figure("gain_db", math.nan)
    assert capsys.readouterr().out == ""
