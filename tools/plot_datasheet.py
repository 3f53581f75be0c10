#!/usr/bin/env python3
# datasheet plots from the sign-off run folders

import argparse
from pathlib import Path

import numpy as np

from waveforms import ToolError, progress, read_table, run, tone_step

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
BAND = (3.1, 10.6)
SPARAM_COLUMNS = ["frequency", "s11_re", "s11_im", "s21_re", "s21_im"]
LIMIT_STYLE = {"color": "grey", "linestyle": "--", "linewidth": 0.8}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def sparams(spec, corner):
    # both POL states of one corner
    folder = spec / "sparam" / corner
    states = {}
    for state in ("on", "off"):
        table = read_table(folder / f"sparam_{state}.txt", SPARAM_COLUMNS)
        states[state] = {"freq": table["frequency"] / 1e9,
                         "s11": table["s11_re"] + 1j * table["s11_im"],
                         "s21": table["s21_re"] + 1j * table["s21_im"]}
    if not np.array_equal(states["on"]["freq"], states["off"]["freq"]):
        raise ToolError(f"{folder}: the two POL states have different frequencies")
    return states


def finish(figure, axes, label, path):
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="best")
    figure.text(0.01, 0.01, label, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=80)
    pyplot().close(figure)
    progress(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def shade_band(axes):
    axes.axvspan(*BAND, color="0.92", zorder=0)


def plot_sparams(spec, out, label):
    plt = pyplot()
    data = {corner: sparams(spec, corner) for corner in CORNERS}

    # Sds21 in both states
    figure, axes = plt.subplots(figsize=(7, 3.6))
    shade_band(axes)
    for corner, states in data.items():
        for state, style in (("on", "-"), ("off", ":")):
            freq = states[state]["freq"]
            axes.semilogx(freq, 20 * np.log10(np.abs(states[state]["s21"])), style, color=COLOURS[corner],
                          label=f"{corner}, POL = {1 if state == 'on' else 0}")
    for limit in (-6, 0):
        axes.axhline(limit, **LIMIT_STYLE)
    axes.set_xlim(0.5, 40)
    axes.set_ylim(-20, 3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sds21 (dB)")
    finish(figure, axes, label, out / "sds21.png")

    # phase difference between the states
    figure, axes = plt.subplots(figsize=(7, 3.2))
    shade_band(axes)
    for corner, states in data.items():
        freq = states["on"]["freq"]
        difference = np.degrees(np.angle(states["on"]["s21"] / states["off"]["s21"])) % 360
        axes.semilogx(freq, difference, color=COLOURS[corner], label=corner)
    for limit in (170, 190):
        axes.axhline(limit, **LIMIT_STYLE)
    axes.set_xlim(0.5, 40)
    axes.set_ylim(160, 200)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("phase difference (deg)")
    finish(figure, axes, label, out / "phase.png")

    # input reflection
    figure, axes = plt.subplots(figsize=(7, 3.2))
    shade_band(axes)
    for corner, states in data.items():
        freq = states["on"]["freq"]
        axes.semilogx(freq, 20 * np.log10(np.abs(states["on"]["s11"])), color=COLOURS[corner], label=f"{corner}, POL = 1")
    axes.axhline(-8, **LIMIT_STYLE)
    axes.set_xlim(0.5, 40)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    finish(figure, axes, label, out / "s11.png")


def plot_burst(spec, out, label, first, period):
    plt = pyplot()
    table = read_table(spec / "burst" / "tt" / "burst.txt", ["time", "vs", "outd", "pol"])
    time_ns = table["time"] * 1e9

    # whole burst above, one pulse of each sign below
    figure = plt.figure(figsize=(7, 4.4))
    grid = figure.add_gridspec(2, 2)
    whole = figure.add_subplot(grid[0, :])
    whole.plot(time_ns, table["outd"] * 1e3, linewidth=0.5, label="output, differential")
    whole.plot(time_ns, table["pol"] * 100, ":", linewidth=0.8, label="POL x 100")
    whole.set_xlabel("time (ns)")
    whole.set_ylabel("mV")
    whole.legend(fontsize=7, loc="lower right")
    for index in range(2):
        centre = first + index * period
        axes = figure.add_subplot(grid[1, index])
        window = np.abs(time_ns - centre * 1e9) < 0.25
        axes.plot(time_ns[window], table["vs"][window] / 2 * 1e3, label="input (EMF/2)")
        axes.plot(time_ns[window], table["outd"][window] * 1e3, label="output")
        axes.set_xlabel("time (ns)")
        axes.set_ylabel("mV")
        axes.set_title(f"impulse at {centre * 1e9:g} ns", fontsize=8)
        if index == 0:
            axes.legend(fontsize=7, loc="upper left")
    figure.text(0.01, 0.01, label, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = out / "burst.png"
    figure.savefig(path, dpi=80)
    plt.close(figure)
    progress(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def tone_envelope(time, values, freq):
    # magnitude of the tone over a sliding window of one period, which rejects the bias step
    step, per_period = tone_step(freq)
    grid = np.arange(time[0], time[-1], step)
    mixed = np.interp(grid, time, values) * np.exp(-2j * np.pi * freq * grid)
    sums = np.concatenate([[0], np.cumsum(mixed)])
    phasor = 2 * (sums[per_period:] - sums[:-per_period]) / per_period
    return grid[per_period // 2:per_period // 2 + len(phasor)], np.abs(phasor)


def plot_wakeup(spec, out, label, freq):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7, 3.4))
    for corner in CORNERS:
        table = read_table(spec / "wakeup" / corner / "wakeup.txt", ["time", "vs", "outd", "en"])
        grid, shape = tone_envelope(table["time"], table["outd"], freq)

        # time from the EN edge, envelope against its final value
        en = table["en"]
        rising = np.nonzero((en[:-1] < en.max() / 2) & (en[1:] >= en.max() / 2))[0]
        if len(rising) == 0:
            raise ToolError(f"{corner}: EN never rises in wakeup.txt")
        start = table["time"][rising[0]]
        final = np.median(shape[grid > grid[-1] - 5e-9])
        if final <= 0:
            raise ToolError(f"{corner}: the wake-up output is flat at the end")
        keep = grid >= start - 2e-9
        axes.plot((grid[keep] - start) * 1e9, shape[keep] / final, color=COLOURS[corner], label=corner)
    for limit in (10 ** (-1 / 20), 10 ** (1 / 20)):
        axes.axhline(limit, **LIMIT_STYLE)
    axes.set_xlabel("time from EN at the pin (ns)")
    axes.set_ylabel("output envelope / final")
    axes.set_xlim(-2, 20)
    finish(figure, axes, label, out / "wakeup.png")


def main():
    parser = argparse.ArgumentParser(description="draw the datasheet plots from the run folders of the biphase configuration")
    parser.add_argument("--spec", required=True, help="the run's spec folder, e.g. build/signoff/biphase/spec")
    parser.add_argument("--run-label", required=True, help="what the run was, printed on each plot")
    parser.add_argument("--out", default="doc/datasheet", help="folder of the pictures")
    parser.add_argument("--first", type=float, default=25e-9, help="centre of the burst's first impulse, s")
    parser.add_argument("--period", type=float, default=5e-9, help="impulse spacing of the burst, s")
    parser.add_argument("--tone", type=float, default=6.5e9, help="frequency of the wake-up tone, Hz")
    args = parser.parse_args()

    label = args.run_label.replace("`", "")
    spec = Path(args.spec)
    if not spec.is_dir():
        raise ToolError(f"{spec} is not a folder")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    plot_sparams(spec, out, label)
    plot_burst(spec, out, label, args.first, args.period)
    plot_wakeup(spec, out, label, args.tone)


if __name__ == "__main__":
    run(main)
