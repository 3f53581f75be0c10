#!/usr/bin/env python3
# wake-up time after EN

import argparse

import numpy as np

from waveforms import ToolError, crossings, figure, progress, read_table, resample, run, tone_step

PERIODS = 2


def rising_edge(time, values, threshold):
    rising, _ = crossings(time, values, threshold)
    if len(rising) == 0:
        raise ToolError(f"en never rises through {threshold} V")
    return rising[0]


def demodulate(table, freq, start):
    # sliding demodulation on a uniform grid, gain at the centre of each window from start
    time = table["time"]
    step, per_period = tone_step(freq)
    length = PERIODS * per_period
    grid = time[0] + step * np.arange(int((time[-1] - time[0]) / step) + 1)
    if len(grid) <= length:
        raise ToolError("the record is shorter than one demodulation window")
    carrier = np.exp(-2j * np.pi * freq * grid)
    phasors = {}
    for name in ("vs", "outd"):
        sums = np.concatenate([[0], np.cumsum(resample(time, table[name], grid, name) * carrier)])
        phasors[name] = 2 * (sums[length:] - sums[:-length]) / length
    centres = grid[:len(phasors["vs"])] + (length - 1) * step / 2
    kept = centres >= start
    if not kept.any():
        raise ToolError(f"no demodulation window after {start * 1e9:.3f} ns")
    source = np.abs(phasors["vs"][kept])
    if source.min() < 0.01 * source.max():
        raise ToolError(f"vs tone is missing at {centres[kept][np.argmin(source)] * 1e9:.3f} ns")
    return centres[kept], phasors["outd"][kept] / phasors["vs"][kept]


def main():
    parser = argparse.ArgumentParser(description="time from EN until the gain settles within 1 dB and 10 deg")
    parser.add_argument("--table", required=True, help="wrdata table with time, vs, outd, en")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--en-threshold", type=float, required=True, help="EN threshold, V")
    parser.add_argument("--settle-from", type=float, help="start of the final-gain average, s (default: last 20%%)")
    args = parser.parse_args()
    if args.freq <= 0:
        raise ToolError("--freq must be positive")

    table = read_table(args.table, ["time", "vs", "outd", "en"])
    time = table["time"]
    enable = rising_edge(time, table["en"], args.en_threshold)
    progress(f"en rises at {enable * 1e9:.3f} ns")

    # gain after EN
    centres, gain = demodulate(table, args.freq, enable)

    # final gain
    settle = args.settle_from if args.settle_from is not None else time[-1] - 0.2 * (time[-1] - time[0])
    if settle <= enable:
        raise ToolError(f"settling starts at {settle * 1e9:.3f} ns, before en rises")
    if time[-1] - settle < 5e-9:
        raise ToolError(f"only {(time[-1] - settle) * 1e9:.3f} ns of record after settling, 5 ns are needed")
    final = np.mean(gain[centres >= settle])
    if abs(final) < 1e-3:
        raise ToolError(f"no output (final gain {abs(final):.3g})")
    progress(f"final gain {20 * np.log10(abs(final)):.3f} dB, {np.degrees(np.angle(final)):.2f} deg")

    # last time outside 1 dB or 10 deg
    ratio = gain / final
    with np.errstate(divide="ignore"):
        outside = (np.abs(20 * np.log10(np.abs(ratio))) > 1) | (np.abs(np.degrees(np.angle(ratio))) > 10)
    if outside.any():
        settled = centres[np.nonzero(outside)[0][-1]]
        progress(f"last point outside the limits at {settled * 1e9:.3f} ns")
    else:
        settled = centres[0]
        progress("gain is within the limits from the first window after en rises")
    figure("wake_ns", (settled - enable) * 1e9, "{:.4g}")


if __name__ == "__main__":
    run(main)
