# reenable_scan_decks.py, reenable_scan_figures.py and reenable_scan_report.py

import os

import numpy as np
import pytest

from harness import CASES, fails, figures, run_tool, write_raw

PROBES = os.path.join(CASES, "npn_pair.json")
TIME = np.arange(0, 41) * 1e-9
PULSES = [(5e-9, 8e-9), (20e-9, 32e-9)]


def write_scan_raw(path, peaks, en=True):
    # device A peaks in VCE and device B in reverse VEB once after each fall, at the times given
    vectors = {"time": TIME}
    ca = np.full(TIME.shape, 1.0)
    eb = np.zeros(TIME.shape)
    for (at_vce, vce), (at_veb, veb) in peaks:
        ca[np.isclose(TIME, at_vce, rtol=0, atol=1e-12)] = vce
        eb[np.isclose(TIME, at_veb, rtol=0, atol=1e-12)] = veb
    enable = np.full(TIME.shape, 1.2)
    for fall, rise in PULSES:
        enable[(TIME >= fall) & (TIME < rise)] = 0.0
    vectors.update({"v(xdut.ca)": ca, "v(xdut.ba)": np.full(TIME.shape, 0.9), "v(xdut.ea)": np.zeros(TIME.shape),
                    "i(@q.xdut.xa.qnpn13g2[ic])": np.full(TIME.shape, 1e-3), "v(outp)": np.full(TIME.shape, 0.5),
                    "v(xdut.bb)": -eb, "@q.xdut.xb.qnpn13g2[ic]": np.zeros(TIME.shape)})
    if en:
        vectors["v(en)"] = enable
    return write_raw(path, vectors)


def scan(path):
    return figures("reenable_scan_figures.py", "--raw", path, "--probes", PROBES)


@pytest.mark.parametrize("first, second", [(1.45, 1.3), (1.3, 1.45)])
def test_each_pulse_and_the_worst(tmp_path, first, second):
    result = scan(write_scan_raw(tmp_path / "s.raw", [((7e-9, first), (9e-9, 0.2)), ((25e-9, second), (30e-9, 0.4))]))
    assert result["pulse0_width_ns"] == pytest.approx(3, abs=0.1)
    assert result["pulse1_width_ns"] == pytest.approx(12, abs=0.1)
    assert result["pulse0_vce_max_v"] == pytest.approx(first)
    assert result["pulse1_vce_max_v"] == pytest.approx(second)
    assert result["pulse0_veb_reverse_max_v"] == pytest.approx(0.2)
    assert result["pulse1_veb_reverse_max_v"] == pytest.approx(0.4)
    assert result["vce_max_v"] == pytest.approx(1.45)
    assert result["veb_reverse_max_v"] == pytest.approx(0.4)


def test_missing_en_fails(tmp_path):
    path = write_scan_raw(tmp_path / "s.raw", [((7e-9, 1.4), (9e-9, 0.2))], en=False)
    fails("reenable_scan_figures.py", "--raw", path, "--probes", PROBES, message="no vector v(en)")


def test_decks_cover_every_width(tmp_path):
    decks = tmp_path / "decks"
    config = tmp_path / "scan.toml"
    result = run_tool("reenable_scan_decks.py", "--decks", decks, "--config", config, "--step", 0.5, "--widest", 3,
                      "--per-deck", 4)
    assert result.returncode == 0, result.stderr
    written = sorted(decks.glob("*.sp"))
    assert [path.name for path in written] == ["reenable_scan_01.sp", "reenable_scan_02.sp"]
    listed = [line for path in written for line in path.read_text().splitlines() if line.startswith("* ") and " ns from " in line]
    assert len(listed) == 12
    assert listed[0] == "* 0.5 ns from 22 ns, rising in the gap"
    assert listed[1].endswith("rising 0.25 ns before an impulse")
    assert config.read_text().count("[[bench]]") == 2


def test_report_lists_a_stopped_run(tmp_path):
    decks = tmp_path / "decks"
    run_tool("reenable_scan_decks.py", "--decks", decks, "--config", tmp_path / "scan.toml", "--step", 0.5,
             "--widest", 1, "--per-deck", 1)
    runs = tmp_path / "runs"
    post = runs / "tt__reenable_scan_01" / "spec" / "reenable_scan_01" / "tt_vdd_2.625"
    post.mkdir(parents=True)
    post.joinpath("post.log").write_text("pulse0_vce_max_v = 1.4200\npulse0_veb_reverse_max_v = 0.3000\n"
                                         "pulse1_vce_max_v = 1.5500\npulse1_veb_reverse_max_v = 0.2000\n")
    (runs / "tt__reenable_scan_02.log").write_text("reenable_scan_02 tt vdd=2.625: ngspice: Timestep too small\n")
    out = tmp_path / "scan.md"
    result = run_tool("reenable_scan_report.py", "--runs", runs, "--decks", decks, "--corners", "tt",
                      "--command", "make reenable-scan", "--out", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "| 0.5 | 1.420 | 0.300 | 1.550 (over) | 0.200 |" in text
    assert "| 1 | stopped | stopped | stopped | stopped |" in text
    assert "| tt | reenable_scan_02 | 1 to 1 | reenable_scan_02 tt vdd=2.625: ngspice: Timestep too small |" in text


def test_report_tells_a_run_not_made_from_a_stopped_one(tmp_path):
    decks = tmp_path / "decks"
    run_tool("reenable_scan_decks.py", "--decks", decks, "--config", tmp_path / "scan.toml", "--step", 0.5,
             "--widest", 1.5, "--per-deck", 1)
    runs = tmp_path / "runs"
    post = runs / "tt__reenable_scan_01" / "spec" / "reenable_scan_01" / "tt_vdd_2.625"
    post.mkdir(parents=True)
    post.joinpath("post.log").write_text("pulse0_vce_max_v = 1.4200\npulse0_veb_reverse_max_v = 0.3000\n"
                                         "pulse1_vce_max_v = 1.4300\npulse1_veb_reverse_max_v = 0.2000\n")
    (runs / "tt__reenable_scan_02.log").write_text("reenable_scan_02 tt vdd=2.625: ngspice: Timestep too small\n")
    out = tmp_path / "scan.md"
    result = run_tool("reenable_scan_report.py", "--runs", runs, "--decks", decks, "--corners", "tt",
                      "--command", "make reenable-scan", "--out", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "| 1 | stopped | stopped | stopped | stopped |" in text
    assert "| 1.5 | not run | not run | not run | not run |" in text
    assert "| tt | reenable_scan_03 | 1.5 to 1.5 |" in text
    assert "2 pulses in stopped runs and 2 not run" in text
