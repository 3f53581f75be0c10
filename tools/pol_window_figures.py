#!/usr/bin/env python3
# POL setup and hold from an edge scan

import argparse

import numpy as np

from burst_figures import check_windows, correlate_pulse, half_level
from waveforms import ToolError, crossings, figure, progress, read_table, run


def slot_edge(edges, centre, period, pulse):
    # the one POL edge in the impulse's own slot
    inside = [edge for edge in edges if centre - period / 2 <= edge < centre + period / 2]
    if len(inside) != 1:
        raise ToolError(f"pulse {pulse} has {len(inside)} POL edges in its slot, the scan needs exactly one")
    return inside[0]


def boundary(offsets, passing, what):
    # walk in from the far end of the scan and stop at the first failing impulse
    if not passing[0]:
        raise ToolError(f"no {what} at the far end of the scan ({offsets[0] * 1e9:+.3f} ns)")
    last = offsets[0]
    for offset, good in zip(offsets, passing):
        if not good:
            return last
        last = offset
    raise ToolError(f"every impulse of the scan has the {what}, so the scan does not bracket its window")


def main():
    parser = argparse.ArgumentParser(description="POL setup and hold time from impulses that each meet a POL edge")
    parser.add_argument("--table", required=True, help="wrdata table with time, vs, outd, pol")
    parser.add_argument("--first", type=float, required=True, help="centre of the first impulse, s")
    parser.add_argument("--period", type=float, required=True, help="impulse spacing, s")
    parser.add_argument("--count", type=int, required=True, help="number of impulses")
    parser.add_argument("--threshold", type=float, default=0.9, help="least correlation of a right impulse")
    parser.add_argument("--max-delay", type=float, default=1e-9, help="largest output delay searched, s")
    parser.add_argument("--step", type=float, default=1e-12, help="resampling step, s")
    args = parser.parse_args()
    if args.period <= 0 or args.count < 2 or args.max_delay < 0 or args.step <= 0:
        raise ToolError("--period and --step must be positive, --count at least 2, --max-delay not negative")
    if not 0 < args.threshold <= 1:
        raise ToolError("--threshold must lie in (0, 1]")

    table = read_table(args.table, ["time", "vs", "outd", "pol"])
    time = table["time"]

    # POL edges at the pin, at half the high level
    rising, falling = crossings(time, table["pol"], half_level(table["pol"], "pol", 0.1))
    check_windows(time, args.first, args.count, args.period, args.max_delay)

    # correlate each impulse with both signs
    scans = {"rise": ([], [], []), "fall": ([], [], [])}
    for pulse in range(args.count):
        centre = args.first + pulse * args.period
        edge = slot_edge(np.concatenate([rising, falling]), centre, args.period, pulse)
        direction = "rise" if edge in rising else "fall"
        new_sign = 1 if direction == "rise" else -1
        correlation, _ = correlate_pulse(table, centre, args.period, args.max_delay, args.step, f"pulse {pulse}")
        new_best = np.max(new_sign * correlation)
        old_best = np.max(-new_sign * correlation)
        offsets, new_right, old_right = scans[direction]
        offsets.append(edge - centre)
        new_right.append(new_best >= args.threshold and new_best > old_best)
        old_right.append(old_best >= args.threshold and old_best > new_best)
        progress(f"pulse {pulse:2d} {direction} edge {(edge - centre) * 1e9:+.3f} ns new {new_best:+.4f} old {old_best:+.4f}")

    # setup from the longest lead down, hold from the longest lag down, each edge on its own
    window = {}
    for direction, (offsets, new_right, old_right) in scans.items():
        if len(offsets) < 2:
            raise ToolError(f"the scan has {len(offsets)} {direction} edges of POL, it needs at least two")
        order = np.argsort(offsets)
        offsets = np.array(offsets)[order]
        new_right = np.array(new_right)[order]
        old_right = np.array(old_right)[order]
        what = f"new sign after a {direction} of POL"
        window[f"pol_setup_{direction}_ns"] = -boundary(offsets, new_right, what) * 1e9
        what = f"old sign after a {direction} of POL"
        window[f"pol_hold_{direction}_ns"] = boundary(offsets[::-1], old_right[::-1], what) * 1e9

    for name, value in window.items():
        figure(name, value, "{:.3f}")
    figure("pol_setup_ns", max(window["pol_setup_rise_ns"], window["pol_setup_fall_ns"]), "{:.3f}")
    figure("pol_hold_ns", max(window["pol_hold_rise_ns"], window["pol_hold_fall_ns"]), "{:.3f}")


if __name__ == "__main__":
    run(main)
