# missing and garbled input

import os

import numpy as np
import pytest

from harness import CASES, fails, write_raw, write_table

# table tools, columns and options
TOOLS = {
    "sparam_figures.py": (["frequency"] + [f"s{ports}_{part}" for ports in ("11", "21", "12", "22") for part in ("re", "im")],
                          []),
    "burst_figures.py": (["time", "vs", "outd", "pol"], ["--first", 5e-9, "--period", 5e-9, "--count", 4]),
    "wake_figures.py": (["time", "vs", "outd", "en"], ["--freq", 6.5e9, "--en-threshold", 0.6]),
    "reenable_figures.py": (["time", "vs", "outd", "pol", "en"], ["--first", 5e-9, "--period", 5e-9]),
    "compression_figures.py": (["time", "vs", "outd"], ["--freq", 6e9, "--steps=-25:5:1", "--step-time", 2e-9,
                                                        "--start", 10e-9]),
}

GARBLES = {
    "missing": ("cannot read", None),
    "empty": ("is empty", lambda lines: []),
    "text": ("non-numeric row", lambda lines: lines[:2] + [lines[2].replace(lines[2].split()[1], "abc", 1)] + lines[3:]),
    "nan": ("contains NaN", lambda lines: lines[:2] + [lines[2].replace(lines[2].split()[-1], "nan")] + lines[3:]),
    "short row": ("do not match its", lambda lines: lines[:2] + [" ".join(lines[2].split()[:-1])] + lines[3:]),
    "no column": ("has no column", lambda lines: [lines[0].replace(lines[0].split()[-1], "other")] + lines[1:]),
}


def garble(path, columns, change):
    write_table(path, {name: np.arange(4) * 1e-9 + index for index, name in enumerate(columns)})
    if change is None:
        path.unlink()
    else:
        path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    return path


# run every tool on a missing file and a NaN, the other garbles once each as the reader is shared
PAIRS = [(script, garbled) for script in TOOLS for garbled in ("missing", "nan")]
PAIRS += list(zip(TOOLS, ("empty", "text", "short row", "no column")))


@pytest.mark.parametrize("script, garbled", PAIRS)
def test_garbled_table_fails(tmp_path, script, garbled):
    columns, options = TOOLS[script]
    message, change = GARBLES[garbled]
    path = garble(tmp_path / "table.txt", columns, change)
    if script == "sparam_figures.py":
        good = write_table(tmp_path / "good.txt", {name: np.arange(4) + 1.0 for name in columns})
        fails(script, "--on", good, "--off", path, *options, message=message)
    else:
        fails(script, "--table", path, *options, message=message)


RAW_GARBLES = {
    "missing": ("cannot read", None),
    "empty": ("is not an ngspice ASCII rawfile", lambda text: ""),
    "truncated": ("is truncated or garbled", lambda text: text[:text.rindex("\t")]),
    "nan": ("contains NaN", lambda text: text.replace("1.000000000000000e+00", "nan", 1)),
    "text": ("has a non-numeric value", lambda text: text.replace("1.000000000000000e+00", "abc", 1)),
    "complex": ("is not a real (transient) rawfile", lambda text: text.replace("Flags: real", "Flags: complex")),
    "table": ("is not an ngspice ASCII rawfile", lambda text: " time v(a)\n 0 1\n 1 2\n"),
}


# rawfile tools and their options
RAW_TOOLS = {
    "npn_stress.py": ["--probes", os.path.join(CASES, "npn_pair.json"), "--vb-at", 1e-9],
    "mos_junction.py": ["--probes", os.path.join(CASES, "mos_pair.json"), "--window", "0:2e-9"],
}


@pytest.mark.parametrize("script", RAW_TOOLS)
@pytest.mark.parametrize("garbled", RAW_GARBLES)
def test_garbled_rawfile_fails(tmp_path, script, garbled):
    message, change = RAW_GARBLES[garbled]
    path = write_raw(tmp_path / "pair.raw", {"time": [0, 1e-9, 2e-9], "v(xdut.ca)": [0, 1, 2]})
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path.read_text()))
    fails(script, "--raw", path, *RAW_TOOLS[script], message=message)
