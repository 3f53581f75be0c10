#!/usr/bin/env python3
# wake time after each enable pulse in an impulse burst

import argparse

import numpy as np

from burst_figures import correlate_pulse
from waveforms import ToolError, crossings, figure, progress, read_table, run


def pulse_gain(table, centre, sign, args, what):
    # gain at the delay of the strongest correlation, signed by the polarity, zero from a silent output
    correlation, gains = correlate_pulse(table, centre, args.period, args.max_delay, args.step, what, silent_ok=True)
    return sign * gains[int(np.argmax(np.abs(correlation)))]


def main():
    parser = argparse.ArgumentParser(description="time from each EN rise until every impulse has the right sign "
                                                 "and a gain within 1 dB of the gain before the first EN pulse")
    parser.add_argument("--table", required=True, help="wrdata table with time, vs, outd, pol, en")
    parser.add_argument("--first", type=float, required=True, help="centre of the first impulse, s")
    parser.add_argument("--period", type=float, required=True, help="impulse spacing, s")
    parser.add_argument("--max-delay", type=float, default=1e-9, help="largest output delay searched, s")
    parser.add_argument("--step", type=float, default=1e-12, help="resampling step, s")
    parser.add_argument("--tolerance-db", type=float, default=1.0, help="gain tolerance, dB")
    args = parser.parse_args()
    if args.period <= 0 or args.step <= 0 or args.max_delay < 0 or args.tolerance_db <= 0:
        raise ToolError("--period, --step and --tolerance-db must be positive, --max-delay not negative")

    table = read_table(args.table, ["time", "vs", "outd", "pol", "en"])
    time = table["time"]

    # logic thresholds at half of each high level
    thresholds = {}
    for name in ("pol", "en"):
        high = table[name].max()
        if high < 0.1:
            raise ToolError(f"{name} never rises above 0.1 V (max {high:.3g} V), its threshold is undefined")
        thresholds[name] = high / 2

    # enable pulses, each a fall and the next rise
    rises, falls = crossings(time, table["en"], thresholds["en"])
    if len(falls) == 0:
        raise ToolError("en never falls")
    if len(rises) != len(falls) or np.any(rises <= falls) or np.any(falls[1:] <= rises[:-1]):
        raise ToolError("en must start high and end high, each fall followed by one rise")

    # impulses whose whole window lies in the table
    span = args.period / 2 + args.max_delay
    last = int(np.floor((time[-1] - span - args.first) / args.period))
    if args.first - args.period / 2 < time[0] or last < 0:
        raise ToolError(f"the table ({time[0]:.4g} to {time[-1]:.4g} s) holds no whole impulse window")
    centres = args.first + args.period * np.arange(last + 1)

    def gain(centre):
        sign = 1 if np.interp(centre, time, table["pol"]) > thresholds["pol"] else -1
        return pulse_gain(table, centre, sign, args, f"the impulse at {centre * 1e9:.3f} ns")

    # reference gain before the first pulse
    before = centres[centres + span < falls[0]]
    if len(before) == 0:
        raise ToolError(f"no whole impulse before en first falls at {falls[0] * 1e9:.3f} ns")
    reference = np.mean([gain(centre) for centre in before])
    if reference <= 0:
        raise ToolError(f"the impulses before the first en pulse have the wrong sign (gain {reference:.3g})")
    progress(f"reference gain {20 * np.log10(reference):.3f} dB from {len(before)} impulses")

    # every impulse from the rise until the next fall
    wakes = []
    for pulse, (fall, rise) in enumerate(zip(falls, rises)):
        stop = falls[pulse + 1] if pulse + 1 < len(falls) else np.inf
        after = centres[(centres > rise) & (centres + span < stop)]
        if len(after) == 0:
            raise ToolError(f"no whole impulse between en rising at {rise * 1e9:.3f} ns and the next fall")
        gains = np.array([gain(centre) for centre in after])
        with np.errstate(divide="ignore", invalid="ignore"):
            good = (gains > 0) & (np.abs(20 * np.log10(gains / reference)) <= args.tolerance_db)
        if not good[-1]:
            raise ToolError(f"output not back by the impulse at {after[-1] * 1e9:.3f} ns after en rose at "
                            f"{rise * 1e9:.3f} ns")
        bad = np.nonzero(~good)[0]
        first = bad[-1] + 1 if len(bad) else 0
        wake = after[first] - rise
        wakes.append(wake)
        progress(f"pulse {pulse}: en low {(rise - fall) * 1e9:.3f} ns from {fall * 1e9:.3f} ns, "
                 f"gains {' '.join(f'{value / reference:+.3f}' for value in gains)} of reference, "
                 f"back at the impulse at {after[first] * 1e9:.3f} ns, {wake * 1e9:.3f} ns after the rise")

    # figures only once every pulse is measured
    for pulse, wake in enumerate(wakes):
        figure(f"wake_after_pulse{pulse}_ns", wake * 1e9, "{:.4g}")
    figure("wake_after_pulse_ns", max(wakes) * 1e9, "{:.4g}")


if __name__ == "__main__":
    run(main)
