#!/usr/bin/env python3
# input 1 dB compression point

import argparse
import math
import sys

import numpy as np

from waveforms import ToolError, figure, join_negative, progress, read_table, run, tone_phasor

SOURCE_OHMS = 50


def parse_steps(text):
    try:
        first, last, increment = (float(part) for part in text.split(":"))
    except ValueError:
        raise ToolError(f"--steps must be FIRST:LAST:STEP in dBm, got '{text}'") from None
    if increment <= 0 or last < first:
        raise ToolError(f"--steps '{text}' must rise by a positive step")
    count = round((last - first) / increment) + 1
    return first + increment * np.arange(count)


def available_dbm(emf_peak):
    watts = (emf_peak / 2) ** 2 / (2 * SOURCE_OHMS)
    return 10 * math.log10(watts / 1e-3)


def main():
    parser = argparse.ArgumentParser(description="input 1 dB compression point from a stepped tone")
    parser.add_argument("--table", required=True, help="wrdata table with time, vs, outd")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--steps", required=True, help="available input power FIRST:LAST:STEP, dBm")
    parser.add_argument("--step-time", type=float, required=True, help="duration of each step, s")
    parser.add_argument("--start", type=float, required=True, help="start of the first step, s")
    parser.add_argument("--settle", type=float, default=1e-9, help="time skipped at the start of each step, s")
    parser.add_argument("--allow-above", action="store_true", help="report the top step when it never compresses")
    args = parser.parse_args(join_negative(sys.argv[1:], {"--steps"}))
    nominal = parse_steps(args.steps)
    periods = math.floor((args.step_time - args.settle) * args.freq * (1 - 1e-9))
    if args.freq <= 0 or args.settle < 0 or periods < 1:
        raise ToolError("each step must hold at least one whole period after settling")

    table = read_table(args.table, ["time", "vs", "outd"])
    time = table["time"]
    end = args.start + len(nominal) * args.step_time
    if args.start < time[0] or end > time[-1] * (1 + 1e-12):
        raise ToolError(f"{len(nominal)} steps span {args.start:.4g} to {end:.4g} s, the table covers {time[0]:.4g} to {time[-1]:.4g} s")

    # fundamental in every step
    power = []
    gain = []
    for index, expected in enumerate(nominal):
        begin = args.start + index * args.step_time + args.settle
        source = abs(tone_phasor(time, table["vs"], args.freq, begin, periods, f"step {index}"))
        output = abs(tone_phasor(time, table["outd"], args.freq, begin, periods, f"step {index}"))
        if source == 0 or output == 0:
            raise ToolError(f"{'outd' if source else 'vs'} has no tone in step {index}")
        measured = available_dbm(source)
        if abs(measured - expected) > 1:
            raise ToolError(f"step {index} measures {measured:.2f} dBm, the step list gives {expected:.2f} dBm")
        power.append(measured)
        gain.append(20 * math.log10(output / source))
        progress(f"step {index:2d}: {measured:7.2f} dBm in, gain {gain[-1]:8.3f} dB")

    # first 1 dB drop
    drop = gain[0] - np.array(gain)
    beyond = np.nonzero(drop >= 1)[0]
    if len(beyond):
        index = beyond[0]
        fraction = (1 - drop[index - 1]) / (drop[index] - drop[index - 1])
        figure("p1db_dbm", power[index - 1] + fraction * (power[index] - power[index - 1]), "{:.3f}")
    elif args.allow_above:
        figure("p1db_dbm", power[-1], "{:.3f}")
        figure("p1db_above", 1, "{:d}")
    else:
        raise ToolError(f"no 1 dB compression up to {power[-1]:.2f} dBm")
    figure("gain_drop_db_top", drop[-1], "{:.3f}")


if __name__ == "__main__":
    run(main)
