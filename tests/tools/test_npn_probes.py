# npn_probes.py

import glob
import json
import os
import re
import shutil

from harness import CASES, ROOT, fails, run_tool

PROBES = os.path.join(ROOT, "benches", "include", "npn_probes.json")


def copy_cells(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for path in glob.glob(os.path.join(ROOT, "cells", "*.spice")):
        shutil.copy(path, folder)
    return folder


def check(*options):
    return run_tool("npn_probes.py", "--check", *options)


def test_committed_probes_match_the_cells():
    result = check()
    assert result.returncode == 0, result.stderr
    assert "npn13G2 probes up to date" in result.stderr


def test_every_npn13g2_line_of_the_cells_is_probed():
    # read the blocks of the top without the tool's parser
    blocks = {}
    for line in open(os.path.join(ROOT, "cells", "biphase_modulator.spice")):
        words = [word for word in line.split(";")[0].split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            blocks.setdefault(words[-1].lower(), []).append(words[0].lower())

    # expect one probe for each instance line in each block
    expected = set()
    for path in glob.glob(os.path.join(ROOT, "cells", "*.spice")):
        text = open(path).read().lower()
        cell = re.search(r"^\.subckt\s+(\S+)", text, re.M).group(1)
        for name, collector, base, emitter in re.findall(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s[^;\n]*\bnpn13g2\b", text, re.M):
            if collector == base == emitter:
                continue
            assert cell in blocks, f"{cell} holds {name} but is not a block of biphase_modulator"
            expected |= {f"xdut.{block}.{name}" for block in blocks[cell]}
    listed = {device["device"] for device in json.load(open(PROBES))}
    assert expected and expected <= listed, sorted(expected - listed)


def test_check_fails_without_one_probe(tmp_path):
    devices = json.load(open(PROBES))
    removed = devices.pop(len(devices) // 2)
    probes = tmp_path / "npn_probes.json"
    probes.write_text(json.dumps(devices, indent=1) + "\n")
    fails("npn_probes.py", "--check", "--json", probes, message=f"not listed: {removed['device']}")


def test_check_fails_when_a_cell_loses_a_device(tmp_path):
    folder = copy_cells(tmp_path)
    path = folder / "output_buffer.spice"
    path.write_text("".join(line for line in open(path) if not line.startswith("XQfn ")))
    fails("npn_probes.py", "--check", "--cells", *sorted(folder.glob("*.spice")),
          message="listed but gone from the cells: xdut.xbuf.xqfn")


def test_check_fails_when_nx_changes(tmp_path):
    folder = copy_cells(tmp_path)
    path = folder / "output_buffer.spice"
    path.write_text(path.read_text().replace("npn13G2 Nx=6", "npn13G2 Nx=8", 1))
    fails("npn_probes.py", "--check", "--cells", *sorted(folder.glob("*.spice")), message="nodes or Nx changed")


def test_hierarchy_ground_and_continuation(tmp_path):
    probes = tmp_path / "probes.json"
    include = tmp_path / "probes.inc"
    result = run_tool("npn_probes.py", "--cells", os.path.join(CASES, "probe_cells.spice"), "--top", "pair_top",
                      "--json", probes, "--inc", include)
    assert result.returncode == 0, result.stderr
    assert "warning: mystery (xdut.xu) has no netlist" in result.stderr

    # compare with the hand-resolved list and its .save lines
    assert json.loads(probes.read_text()) == json.load(open(os.path.join(CASES, "probe_cells.json")))
    saves = include.read_text().splitlines()[1:]
    assert saves[:6] == [f".save v({net})" for net in ("in", "out", "vcc", "xdut.mid", "xdut.xa.e1", "xdut.xb.e1")]
    assert saves[6:] == [f".save @q.xdut.{block}.{name}.qnpn13g2[ic]" for block in ("xa", "xb") for name in ("xq1", "xq2")]


def test_three_node_npn13g2_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt top a b\nXQ1 a b npn13G2 Nx=1\n.ends top\n")
    fails("npn_probes.py", "--cells", path, "--top", "top", "--json", tmp_path / "p.json", "--inc", tmp_path / "p.inc",
          message="npn13G2 needs 4 nodes")


def test_row_dummy_is_not_probed(tmp_path):
    path = tmp_path / "dummy.spice"
    path.write_text(".subckt top a b vss\nXQ1 a b vss vss npn13G2 Nx=1\nXQd vss vss vss vss npn13G2 Nx=1\n.ends top\n")
    probes = tmp_path / "p.json"
    result = run_tool("npn_probes.py", "--cells", path, "--top", "top", "--json", probes, "--inc", tmp_path / "p.inc")
    assert result.returncode == 0, result.stderr
    assert [device["device"] for device in json.loads(probes.read_text())] == ["xdut.xq1"]
