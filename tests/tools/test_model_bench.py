# model_bench.py, the parts that run without a simulator

import os

import pytest

from harness import fails
import model_bench
from waveforms import ToolError

SETTINGS = {"temp": 27.0, "vdd": 2.5, "vddd": 1.2}
HEADER = "* tt\n.option seed=1\n.temp 27\n.param vdd=2.5\n.param vddd=1.2\n"


def test_without_signoff_fails(monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    fails("model_bench.py", message="is not set; run this bench through signoff")


def test_header_of_the_corner_passes(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    model_bench.check_header(str(path), SETTINGS)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".temp 27", ".temp -40"), "does not set temperature to 27.0"),
    (lambda text: text.replace(".param vdd=2.5", ".param vdd=2.625"), "does not set vdd to 2.5"),
    (lambda text: text.replace(".param vddd=1.2\n", ""), "does not set vddd to 1.2"),
    (lambda text: text + ".temp 27\n", "does not set temperature to 27.0 once"),
])
def test_header_of_another_corner_fails(tmp_path, change, message):
    path = tmp_path / "header.spice"
    path.write_text(change(HEADER))
    with pytest.raises(ToolError, match=message):
        model_bench.check_header(str(path), SETTINGS)


def test_missing_header_fails(tmp_path):
    with pytest.raises(ToolError, match="cannot read"):
        model_bench.check_header(str(tmp_path / "missing.spice"), SETTINGS)
