# mos_junction.py

import os

import numpy as np
import pytest

from harness import CASES, figures, fails, write_raw

PROBES = os.path.join(CASES, "mos_pair.json")
TIME = np.array([0, 1, 2, 3, 4]) * 1e-9
WINDOW = "1e-9:3e-9"

# reversed junctions at 1 and 3 ns, forward ones at 0 and 4 ns outside every window
QUIET = {"dn": 1.0, "sn": 0.5, "dp": 1.0, "sp": 1.5, "well": 2.5}
OUTSIDE = {"dn": -2.0, "sn": -2.0, "dp": 4.0, "sp": 4.0, "well": 2.5}


def write_pair(path, values, drop=None):
    # put the node values of both devices at 2 ns
    vectors = {"time": TIME}
    for node in QUIET:
        name = "xdut.sn" if node == "sn" else f"v(xdut.{node})"
        vectors[name] = [OUTSIDE[node], QUIET[node], values.get(node, QUIET[node]), QUIET[node], OUTSIDE[node]]
    vectors.pop(drop, None)
    return write_raw(path, vectors)


def junction(path, *options):
    return figures("mos_junction.py", "--raw", path, "--probes", PROBES, "--window", WINDOW, *options)


def test_known_answer(tmp_path):
    result = junction(write_pair(tmp_path / "pair.raw", {"sp": 2.81}))
    assert result == pytest.approx({"junction_forward_max_v": 0.31}, abs=1e-4)


@pytest.mark.parametrize("values, expected", [
    ({"dn": -0.62, "sn": -0.35}, 0.62),
    ({"dn": -0.35, "sn": -0.62}, 0.62),
    ({"dp": 2.9, "sp": 2.7}, 0.4),
    ({"dp": 2.7, "sp": 2.9}, 0.4),
    ({"dn": -0.2, "dp": 2.85}, 0.35),
    ({"dn": -0.37, "sp": 2.75}, 0.37),
])
def test_drain_and_source_in_both_orders(tmp_path, values, expected):
    result = junction(write_pair(tmp_path / "pair.raw", values))
    assert result["junction_forward_max_v"] == pytest.approx(expected, abs=1e-4)


def test_reversed_junctions_read_negative(tmp_path):
    path = write_pair(tmp_path / "pair.raw", {"dn": 2.0, "sn": 2.0, "dp": 0.0, "sp": 0.0})
    assert junction(path)["junction_forward_max_v"] == pytest.approx(-0.5, abs=1e-4)


def test_prefix(tmp_path):
    result = junction(write_pair(tmp_path / "pair.raw", {"dn": -0.5}), "--prefix", "drain")
    assert result == pytest.approx({"drain_junction_forward_max_v": 0.5}, abs=1e-4)


def test_missing_node_fails(tmp_path):
    path = write_pair(tmp_path / "pair.raw", {}, drop="v(xdut.well)")
    fails("mos_junction.py", "--raw", path, "--probes", PROBES, "--window", WINDOW,
          message="has no vector v(xdut.well) of device xdut.xp")


def test_window_outside_the_data_fails(tmp_path):
    path = write_pair(tmp_path / "pair.raw", {})
    fails("mos_junction.py", "--raw", path, "--probes", PROBES, "--window", "1e-9:5e-9",
          message="--window 1e-09 to 5e-09 s is outside the data")


def test_empty_window_fails(tmp_path):
    path = write_pair(tmp_path / "pair.raw", {})
    fails("mos_junction.py", "--raw", path, "--probes", PROBES, "--window", "2e-9:2e-9",
          message="is not a rising span")


@pytest.mark.parametrize("text", ["[]", "{}", '[{"device": "xdut.xn", "type": "bjt", "d": "v(a)", "s": "0", "b": "0"}]',
                                  '[{"device": "xdut.xn", "type": "nmos", "d": "v(a)", "s": "0"}]'])
def test_garbled_probe_list_fails(tmp_path, text):
    probes = tmp_path / "probes.json"
    probes.write_text(text)
    path = write_pair(tmp_path / "pair.raw", {})
    fails("mos_junction.py", "--raw", path, "--probes", probes, "--window", WINDOW, message="is not a probe list")
