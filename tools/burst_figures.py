#!/usr/bin/env python3
# burst polarity and pulse correlation

import argparse

import numpy as np

from waveforms import ToolError, figure, progress, read_table, resample, run


def correlate_pulse(table, centre, period, max_delay, step, what, silent_ok=False):
    # correlation and gain of the output against the source pulse, for each delay up to max_delay
    width = round(period / step)
    delays = round(max_delay / step)
    grid = centre - period / 2 + step * np.arange(width + delays)
    template = resample(table["time"], table["vs"], grid[:width], what)
    output = resample(table["time"], table["outd"], grid, what)
    template_energy = np.sum(template ** 2)
    squares = np.concatenate([[0], np.cumsum(output ** 2)])
    output_energy = squares[width:] - squares[:-width]
    if template_energy == 0:
        raise ToolError(f"vs is flat in the window of {what}")
    if np.any(output_energy <= 0) and not silent_ok:
        raise ToolError(f"outd is flat in the window of {what}")
    products = np.correlate(output, template, "valid")
    scale = np.sqrt(template_energy * np.maximum(output_energy, 0))
    correlation = np.divide(products, scale, out=np.zeros_like(products), where=scale > 0)
    return correlation, products / template_energy


def half_level(values, name, least):
    # threshold of a logic waveform at half its high level
    high = values.max()
    if high < least:
        raise ToolError(f"{name} never rises above {least:g} V (max {high:.3g} V), its threshold is undefined")
    return high / 2


def check_windows(time, first, count, period, max_delay):
    # every impulse window, with the delay search, inside the table
    start = first - period / 2
    stop = first + (count - 1) * period + period / 2 + max_delay
    if start < time[0] or stop > time[-1]:
        raise ToolError(f"the pulse windows span {start:.4g} to {stop:.4g} s, the table covers {time[0]:.4g} to {time[-1]:.4g} s")


def main():
    parser = argparse.ArgumentParser(description="count the output pulses of right polarity and their correlation")
    parser.add_argument("--table", required=True, help="wrdata table with time, vs, outd, pol")
    parser.add_argument("--first", type=float, required=True, help="centre of the first pulse, s")
    parser.add_argument("--period", type=float, required=True, help="pulse spacing, s")
    parser.add_argument("--count", type=int, required=True, help="number of pulses")
    parser.add_argument("--max-delay", type=float, default=1e-9, help="largest output delay searched, s")
    parser.add_argument("--step", type=float, default=1e-12, help="resampling step, s")
    args = parser.parse_args()
    if args.period <= 0 or args.count < 1 or args.max_delay < 0 or args.step <= 0:
        raise ToolError("--period and --step must be positive, --count at least 1, --max-delay not negative")

    table = read_table(args.table, ["time", "vs", "outd", "pol"])
    time = table["time"]

    threshold = half_level(table["pol"], "pol", 0.1)
    check_windows(time, args.first, args.count, args.period, args.max_delay)

    right = 0
    correlations = []
    for pulse in range(args.count):
        centre = args.first + pulse * args.period
        sign = 1 if np.interp(centre, time, table["pol"]) > threshold else -1
        correlation, _ = correlate_pulse(table, centre, args.period, args.max_delay, args.step, f"pulse {pulse}")
        signed = sign * correlation
        best = np.argmax(signed)
        value = signed[best]
        if value > np.max(-signed) and value > 0.5:
            right += 1
        correlations.append(value)
        progress(f"pulse {pulse:2d} sign {sign:+d} corr {value:.4f} delay {best * args.step * 1e12:.0f} ps")

    figure("pulses_right", right, "{:d}")
    figure("corr_min", min(correlations), "{:.4f}")


if __name__ == "__main__":
    run(main)
