#!/usr/bin/env python3
# wake time after each enable pulse, from the envelope of a tone

import argparse

import numpy as np

from wake_figures import PERIODS, demodulate
from waveforms import ToolError, crossings, figure, progress, read_table, run


def outside(gain, final, tolerance_db, tolerance_deg):
    ratio = gain / final
    with np.errstate(divide="ignore"):
        return (np.abs(20 * np.log10(np.abs(ratio))) > tolerance_db) | (np.abs(np.degrees(np.angle(ratio))) > tolerance_deg)


def main():
    parser = argparse.ArgumentParser(description="time from each EN rise until the gain is within 1 dB and "
                                                 "10 deg of its final value before the next EN fall")
    parser.add_argument("--table", required=True, help="wrdata table with time, vs, outd, en")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--en-threshold", type=float, required=True, help="EN threshold, V")
    parser.add_argument("--reference-from", type=float, required=True,
                        help="start of the settled gain before the first EN fall, s")
    parser.add_argument("--final-span", type=float, default=3e-9,
                        help="length of the final-gain average before each next fall, s")
    parser.add_argument("--tolerance-db", type=float, default=1.0, help="gain tolerance, dB")
    parser.add_argument("--tolerance-deg", type=float, default=10.0, help="phase tolerance, deg")
    args = parser.parse_args()
    if args.freq <= 0 or args.final_span <= 0 or args.tolerance_db <= 0 or args.tolerance_deg <= 0:
        raise ToolError("--freq, --final-span and the tolerances must be positive")

    table = read_table(args.table, ["time", "vs", "outd", "en"])
    time = table["time"]
    rises, falls = crossings(time, table["en"], args.en_threshold)
    if len(falls) == 0:
        raise ToolError(f"en never falls through {args.en_threshold} V")
    if len(rises) != len(falls) or np.any(rises <= falls) or np.any(falls[1:] <= rises[:-1]):
        raise ToolError("en must start high and end high, each fall followed by one rise")
    centres, gain = demodulate(table, args.freq, args.reference_from)
    # a window that reaches the next fall is left out
    span = PERIODS / args.freq

    # settled gain before the first pulse
    before = (centres >= args.reference_from) & (centres < falls[0] - span)
    if np.count_nonzero(before) < 10:
        raise ToolError(f"no settled gain between {args.reference_from * 1e9:.3f} ns and the first fall "
                        f"at {falls[0] * 1e9:.3f} ns")
    reference = np.mean(gain[before])
    if abs(reference) < 1e-3:
        raise ToolError(f"no output before the first pulse (gain {abs(reference):.3g})")
    progress(f"gain before the first pulse {20 * np.log10(abs(reference)):.3f} dB, "
             f"{np.degrees(np.angle(reference)):.2f} deg")

    # each pulse from its rise to the next fall
    wakes = []
    for pulse, (fall, rise) in enumerate(zip(falls, rises)):
        stop = (falls[pulse + 1] if pulse + 1 < len(falls) else time[-1]) - span
        window = (centres >= rise) & (centres < stop)
        final_window = window & (centres >= stop - args.final_span)
        if centres[window][0] > stop - args.final_span or np.count_nonzero(final_window) < 10:
            raise ToolError(f"less than {args.final_span * 1e9:.3g} ns of record after en rose at "
                            f"{rise * 1e9:.3f} ns")
        final = np.mean(gain[final_window])
        if outside(np.array([final]), reference, args.tolerance_db, args.tolerance_deg)[0]:
            raise ToolError(f"gain not back before {stop * 1e9:.3f} ns after en rose at {rise * 1e9:.3f} ns: "
                            f"{20 * np.log10(abs(final / reference)):.2f} dB, "
                            f"{np.degrees(np.angle(final / reference)):.1f} deg from the gain before the first pulse")
        bad = outside(gain[window], final, args.tolerance_db, args.tolerance_deg)
        if bad[-1]:
            raise ToolError(f"gain still outside the limits at {centres[window][-1] * 1e9:.3f} ns, "
                            f"before the next fall")
        settled = centres[window][np.nonzero(bad)[0][-1]] if bad.any() else rise
        wakes.append(settled - rise)
        progress(f"pulse {pulse}: en low {(rise - fall) * 1e9:.3f} ns from {fall * 1e9:.3f} ns, "
                 f"within the limits {(settled - rise) * 1e9:.3f} ns after the rise")

    # figures only once every pulse is measured
    for pulse, wake in enumerate(wakes):
        figure(f"wake_after_pulse{pulse}_ns", wake * 1e9, "{:.4g}")
    figure("wake_after_pulse_ns", max(wakes) * 1e9, "{:.4g}")


if __name__ == "__main__":
    run(main)
