#!/usr/bin/env python3
# impulses passed, muted and cut under the controller

import argparse

import numpy as np

from burst_figures import check_windows, correlate_pulse, half_level
from waveforms import ToolError, figure, progress, read_table, run


def classify(table, first, period, pattern, max_delay, step, leak):
    time = table["time"]
    en_level = half_level(table["en"], "en", 0.3)
    mute_level = half_level(table["mute"], "mute", 0.3)
    check_windows(time, first, len(pattern), period, max_delay)

    pulses = []
    for index, bit in enumerate(pattern):
        centre = first + index * period
        released = np.interp(centre, time, table["en"]) > en_level and np.interp(centre, time, table["mute"]) < mute_level
        sign = 1 if bit == "1" else -1
        correlation, gain = correlate_pulse(table, centre, period, max_delay, step, f"pulse {index}", silent_ok=True)
        signed = sign * correlation
        best = int(np.argmax(signed))
        pulses.append({"index": index, "released": released, "sign": sign, "corr": float(signed[best]),
                       "gain": float(np.max(np.abs(gain)))})

    passed = [pulse for pulse in pulses if pulse["released"]]
    if not passed:
        raise ToolError("no impulse meets EN high and MUTE low at its centre")
    reference = float(np.median([abs(pulse["gain"]) for pulse in passed]))
    if reference <= 0:
        raise ToolError("the released impulses carry no signal")
    for pulse in pulses:
        pulse["relative"] = pulse["gain"] / reference
        if pulse["released"]:
            pulse["fault"] = pulse["corr"] < 0.9
        else:
            pulse["fault"] = pulse["relative"] > leak
    return pulses


def main():
    parser = argparse.ArgumentParser(description="judge every impulse of a burst that the controller gates")
    parser.add_argument("--table", required=True, help="wrdata table with time, vs, outd, pol, mute, en")
    parser.add_argument("--first", type=float, required=True, help="centre of the first impulse, s")
    parser.add_argument("--period", type=float, required=True, help="impulse spacing, s")
    parser.add_argument("--pattern", required=True, help="polarity latched for each impulse, 1 passes, 0 inverts")
    parser.add_argument("--max-delay", type=float, default=1e-9, help="largest output delay searched, s")
    parser.add_argument("--step", type=float, default=1e-12, help="resampling step, s")
    parser.add_argument("--leak", type=float, default=0.1, help="largest muted impulse, as a share of a passed one")
    args = parser.parse_args()
    if args.period <= 0 or args.max_delay < 0 or args.step <= 0 or not 0 < args.leak < 1:
        raise ToolError("--period and --step must be positive, --max-delay not negative, --leak between 0 and 1")
    if not args.pattern or set(args.pattern) - {"0", "1"}:
        raise ToolError(f"--pattern must be a string of 0 and 1, got '{args.pattern}'")

    table = read_table(args.table, ["time", "vs", "outd", "pol", "mute", "en"])
    pulses = classify(table, args.first, args.period, args.pattern, args.max_delay, args.step, args.leak)
    for pulse in pulses:
        state = "passed" if pulse["released"] else "muted"
        verdict = "FAULT" if pulse["fault"] else "ok"
        progress(f"pulse {pulse['index']:2d} {state:6s} sign {pulse['sign']:+d} corr {pulse['corr']:.4f} "
                 f"amplitude {pulse['relative']:.3f} {verdict}")

    passed = [pulse for pulse in pulses if pulse["released"]]
    figure("passed_pulses", len(passed), "{:d}")
    figure("wrong_pulses", sum(pulse["fault"] for pulse in passed), "{:d}")
    figure("leaked_pulses", sum(pulse["fault"] for pulse in pulses if not pulse["released"]), "{:d}")
    figure("corr_min", min(pulse["corr"] for pulse in passed), "{:.4f}")
    muted = [pulse["relative"] for pulse in pulses if not pulse["released"]]
    if not muted:
        raise ToolError("no impulse falls while muted or powered down, so the leak is not judged")
    figure("leak_max", max(muted), "{:.4f}")


if __name__ == "__main__":
    run(main)
