# npn_stress.py

import os

import numpy as np
import pytest

from harness import CASES, figures, fails, write_raw

PROBES = os.path.join(CASES, "npn_pair.json")
TIME = np.array([0, 1, 2, 3, 4]) * 1e-9
WINDOW = "1e-9:3e-9"

# quiet values at 1 and 3 ns, extreme ones at 0 and 4 ns outside every window
QUIET = {"c": 0.0, "b": 1.0, "e": 0.0, "ic": 0.0}
OUTSIDE = {"c": 3.0, "b": -2.0, "e": 0.0, "ic": 10e-3}


def write_pair(path, a, b, drop=None):
    # put the terminal values of devices A and B at 2 ns
    def trace(values, key):
        return [OUTSIDE[key], QUIET[key], values.get(key, QUIET[key]), QUIET[key], OUTSIDE[key]]

    vectors = {
        "time": TIME,
        "v(xdut.ca)": trace(a, "c"),
        "xdut.ba": trace(a, "b"),
        "v(xdut.ea)": trace(a, "e"),
        "i(@q.xdut.xa.qnpn13g2[ic])": trace(a, "ic"),
        "v(outp)": trace(b, "c"),
        "v(xdut.bb)": trace(b, "b"),
        "@q.xdut.xb.qnpn13g2[ic]": trace(b, "ic"),
    }
    vectors.pop(drop, None)
    return write_raw(path, vectors)


def stress(path, *options):
    return figures("npn_stress.py", "--raw", path, "--probes", PROBES, *options)


@pytest.mark.parametrize("a, b, expected", [
    ({"c": 1.5, "e": 0.3, "ic": 1e-3}, {"c": 0.9, "ic": 1e-3}, 1.2),
    ({"c": 1.0, "e": 0.3, "ic": 1e-3}, {"c": 1.1, "ic": 1e-3}, 1.1),
])
def test_vce_of_the_worst_device(tmp_path, a, b, expected):
    result = stress(write_pair(tmp_path / "pair.raw", a, b), "--vce-window", WINDOW)
    assert result["vce_max_v"] == pytest.approx(expected, abs=1e-4)


def test_vce_counts_only_conducting_devices(tmp_path):
    path = write_pair(tmp_path / "pair.raw", {"c": 1.4, "ic": 0.04e-3}, {"c": 0.9, "ic": 1e-3})
    assert stress(path, "--vce-window", WINDOW)["vce_max_v"] == pytest.approx(0.9, abs=1e-4)
    assert stress(path, "--vce-window", WINDOW, "--conducting-ma", 0.03)["vce_max_v"] == pytest.approx(1.4, abs=1e-4)


def test_no_conducting_device_fails(tmp_path):
    path = write_pair(tmp_path / "pair.raw", {"c": 1.4}, {"c": 0.9})
    fails("npn_stress.py", "--raw", path, "--probes", PROBES, "--vce-window", WINDOW,
          message="no npn13G2 carries more than 0.05 mA")


@pytest.mark.parametrize("a, b, expected", [
    ({"b": 0.0, "e": 0.3}, {"b": 0.8}, 0.3),
    ({"b": 1.0, "e": 0.3}, {"b": -0.4}, 0.4),
    ({"b": 0.9, "e": 0.1}, {"b": 0.7}, -0.7),
])
def test_reverse_veb_is_signed(tmp_path, a, b, expected):
    result = stress(write_pair(tmp_path / "pair.raw", a, b), "--veb-window", WINDOW)
    assert result["veb_reverse_max_v"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("a, b, at, expected", [
    ({"b": 0.42}, {"b": 0.35}, 2e-9, 420),
    ({"b": 0.30}, {"b": 0.38}, 2e-9, 380),
    ({"b": 0.30}, {"b": 0.38}, 1.5e-9, 690),
])
def test_base_voltage_at_one_time(tmp_path, a, b, at, expected):
    result = stress(write_pair(tmp_path / "pair.raw", a, b), "--vb-at", at)
    assert result["vb_max_mv"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("a, b, expected", [
    ({"ic": 1.5e-3}, {"ic": 4e-3}, 1.5),
    ({"ic": 1.5e-3}, {"ic": 8e-3}, 2.0),
])
def test_collector_current_per_emitter(tmp_path, a, b, expected):
    result = stress(write_pair(tmp_path / "pair.raw", a, b), "--ic-window", WINDOW)
    assert result["ic_per_emitter_max_ma"] == pytest.approx(expected, abs=1e-4)


def test_prefix_and_every_figure(tmp_path):
    path = write_pair(tmp_path / "pair.raw", {"c": 1.5, "e": 0.3, "b": 0.2, "ic": 1e-3}, {"c": 0.9, "b": 0.5, "ic": 2e-3})
    result = stress(path, "--prefix", "active", "--vce-window", WINDOW, "--veb-window", WINDOW,
                    "--vb-at", 2e-9, "--ic-window", WINDOW)
    assert result == pytest.approx({"active_vce_max_v": 1.2, "active_veb_reverse_max_v": 0.1,
                                    "active_vb_max_mv": 500, "active_ic_per_emitter_max_ma": 1.0}, abs=1e-4)


def test_missing_current_vector_fails(tmp_path):
    path = write_pair(tmp_path / "pair.raw", {}, {"ic": 1e-3}, drop="@q.xdut.xb.qnpn13g2[ic]")
    fails("npn_stress.py", "--raw", path, "--probes", PROBES, "--ic-window", WINDOW,
          message="has no vector i(@q.xdut.xb.qnpn13g2[ic]) of device xdut.xb")


def test_window_outside_the_data_fails(tmp_path):
    path = write_pair(tmp_path / "pair.raw", {}, {"ic": 1e-3})
    fails("npn_stress.py", "--raw", path, "--probes", PROBES, "--ic-window", "1e-9:5e-9",
          message="--ic-window 1e-09 to 5e-09 s is outside the data")


def test_no_figure_asked_fails(tmp_path):
    path = write_pair(tmp_path / "pair.raw", {}, {})
    fails("npn_stress.py", "--raw", path, "--probes", PROBES, message="give at least one of")


def test_probe_without_emitter_count_fails(tmp_path):
    probes = tmp_path / "probes.json"
    probes.write_text('[{"device": "xdut.xa", "nx": 0, "c": "v(a)", "b": "v(b)", "e": "0"}]')
    path = write_pair(tmp_path / "pair.raw", {}, {})
    fails("npn_stress.py", "--raw", path, "--probes", probes, "--ic-window", WINDOW,
          message="is not a probe list")
