# tool runs and synthetic inputs

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

sys.path.insert(0, os.path.join(ROOT, "tools"))


class Result:
    def __init__(self, process):
        self.returncode = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr
        self.figures = {}
        self.other = []
        for line in process.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures[match.group(1)] = float(match.group(2))
            else:
                self.other.append(line)


def run_tool(script, *args):
    command = [sys.executable, os.path.join("tools", script), *(str(arg) for arg in args)]
    print("run:", " ".join(command), flush=True)

    # keep the tools on one thread, the machine also runs simulations
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")
    process = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    print(process.stderr, end="", flush=True)
    return Result(process)


def figures(script, *args):
    result = run_tool(script, *args)
    assert result.returncode == 0, result.stderr
    assert not result.other, result.other
    return result.figures


def fails(script, *args, message):
    result = run_tool(script, *args)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""
    return result


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + " ".join(f"{name:<18s}" for name in names)]
    lines += [" " + " ".join(f"{value: .12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_raw(path, vectors):
    # write the ngspice ASCII layout: numbered variables, then index, scale and values of each point
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = ["Title: unit test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(data):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path
