#!/usr/bin/env python3
# npn13G2 stress after each enable pulse of the scan

import argparse

import numpy as np

from npn_stress import Device, read_probes, worst
from waveforms import RawFile, ToolError, crossings, figure, progress, run


def main():
    parser = argparse.ArgumentParser(description="highest VCE of a conducting npn13G2 and largest reverse VEB "
                                                 "from each EN fall to the next")
    parser.add_argument("--raw", required=True, help="ngspice ASCII transient rawfile with v(en)")
    parser.add_argument("--probes", required=True, help="probe list written by tools/npn_probes.py")
    parser.add_argument("--conducting-ma", type=float, default=0.05, help="collector current above which VCE counts, mA")
    args = parser.parse_args()

    raw = RawFile(args.raw)
    time = raw["time"]
    if "v(en)" not in raw:
        raise ToolError(f"{args.raw} has no vector v(en)")
    devices = [Device(raw, probe) for probe in read_probes(args.probes)]
    progress(f"{len(devices)} npn13G2, {len(time)} points from {time[0]:.4g} to {time[-1]:.4g} s")

    # enable pulses at half of the high level
    en = raw["v(en)"]
    if en.max() < 0.1:
        raise ToolError(f"en never rises above 0.1 V (max {en.max():.3g} V)")
    rises, falls = crossings(time, en, en.max() / 2)
    if len(falls) == 0:
        raise ToolError("en never falls")
    if len(rises) != len(falls) or np.any(rises <= falls) or np.any(falls[1:] <= rises[:-1]):
        raise ToolError("en must start high and end high, each fall followed by one rise")

    # each pulse from its fall to the next fall
    threshold = args.conducting_ma * 1e-3
    results = []
    for pulse, (fall, rise) in enumerate(zip(falls, rises)):
        stop = falls[pulse + 1] if pulse + 1 < len(falls) else time[-1]
        grid = np.concatenate([[fall], time[(time > fall) & (time < stop)], [stop]])
        vce = worst(devices, time, grid, lambda device: device.nodes["c"] - device.nodes["e"],
                    lambda device: np.interp(grid, time, device.ic) > threshold)
        veb = worst(devices, time, grid, lambda device: device.nodes["e"] - device.nodes["b"])
        if vce is None:
            raise ToolError(f"no npn13G2 carries more than {args.conducting_ma} mA after the fall at {fall * 1e9:.3f} ns")
        results.append((rise - fall, vce[0], veb[0]))
        progress(f"pulse {pulse}: en low {(rise - fall) * 1e9:.3f} ns from {fall * 1e9:.3f} ns, vce {vce[0]:.4f} V "
                 f"in {vce[1]} at {vce[2] * 1e9:.3f} ns, veb {veb[0]:.4f} V in {veb[1]} at {veb[2] * 1e9:.3f} ns")

    # figures only once every pulse is measured
    for pulse, (width, vce, veb) in enumerate(results):
        figure(f"pulse{pulse}_width_ns", width * 1e9, "{:.4g}")
        figure(f"pulse{pulse}_vce_max_v", vce, "{:.4f}")
        figure(f"pulse{pulse}_veb_reverse_max_v", veb, "{:.4f}")
    figure("vce_max_v", max(result[1] for result in results), "{:.4f}")
    figure("veb_reverse_max_v", max(result[2] for result in results), "{:.4f}")


if __name__ == "__main__":
    run(main)
