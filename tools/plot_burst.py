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

    # draw the first four pulses and the whole burst
    figure, (zoom, whole) = plt.subplots(2, 1, figsize=(8, 6))
    window = (time_ns > 23) & (time_ns < 42)
    zoom.plot(time_ns[window], column["vs"][window] / 2 * 1e3, label="input, available (EMF/2)")
    zoom.plot(time_ns[window], column["outd"][window] * 1e3, label="output, differential")
    zoom.plot(time_ns[window], column["pol"][window] * 100, label="POL x 100", linestyle=":")
    zoom.set_ylabel("mV")
    zoom.legend(loc="upper right", fontsize=8)
    zoom.set_title("Burst at tt: 6.5 GHz monocycles, 5 ns apart, alternating POL")
    whole.plot(time_ns, column["outd"] * 1e3, linewidth=0.6)
    whole.set_xlabel("time (ns)")
    whole.set_ylabel("output (mV)")
    figure.text(0.01, 0.01, args.run, fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"plot_burst: wrote {args.png}", file=sys.stderr)


if __name__ == "__main__":
    main()
