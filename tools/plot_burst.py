#!/usr/bin/env python3
"""Burst plot for the datasheet."""
import argparse
import sys

import numpy as np


def main():
    parser = argparse.ArgumentParser(description="plot source and output pulses of the burst bench")
    parser.add_argument("table", help="burst.txt written by benches/burst.sp")
    parser.add_argument("png", help="output picture")
    parser.add_argument("--run", default="signoff sim signoff/biphase.toml burst --corner tt",
                        help="the run that made the table, printed on the plot")
    args = parser.parse_args()

    # read the table
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    try:
        with open(args.table) as handle:
            names = handle.readline().split()
        data = np.loadtxt(args.table, skiprows=1)
    except OSError as error:
        sys.exit(f"plot_burst: cannot read {args.table}: {error.strerror}")
    column = {name: data[:, index] for index, name in enumerate(names)}
    for name in ("time", "vs", "outd", "pol"):
        if name not in column:
            sys.exit(f"plot_burst: column {name} missing in {args.table}")
    time_ns = column["time"] * 1e9

    # draw one pulse of each sign and the whole burst
    figure = plt.figure(figsize=(8, 6))
    grid = figure.add_gridspec(2, 2)
    for index, (centre, sign) in enumerate(((25.0, "POL = 1"), (30.0, "POL = 0"))):
        axes = figure.add_subplot(grid[0, index])
        window = np.abs(time_ns - centre - 0.05) < 0.25
        axes.plot(time_ns[window], column["vs"][window] / 2 * 1e3, label="input, available (EMF/2)")
        axes.plot(time_ns[window], column["outd"][window] * 1e3, label="output, differential")
        axes.set_title(f"pulse at {centre:g} ns, {sign}", fontsize=10)
        axes.set_xlabel("time (ns)")
        axes.set_ylabel("mV")
        if index == 0:
            axes.legend(loc="upper left", fontsize=7)
    whole = figure.add_subplot(grid[1, :])
    whole.plot(time_ns, column["outd"] * 1e3, linewidth=0.6, label="output, differential")
    whole.plot(time_ns, column["pol"] * 100, linestyle=":", label="POL x 100")
    whole.set_xlabel("time (ns)")
    whole.set_ylabel("mV")
    whole.set_title("20-pulse burst at tt, 5 ns apart, POL alternating in the gaps", fontsize=10)
    whole.legend(loc="lower right", fontsize=7)
    figure.text(0.01, 0.01, args.run, fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"plot_burst: wrote {args.png}", file=sys.stderr)


if __name__ == "__main__":
    main()
