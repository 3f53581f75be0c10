#!/usr/bin/env python3
# MOS junction bias over a transient

import argparse
import json

import numpy as np

from npn_stress import node_names, window, worst
from waveforms import RawFile, ToolError, figure, progress, read_text, run

SIGNS = {"nmos": -1.0, "pmos": 1.0}
TERMINALS = {"d": "drain", "s": "source"}


def read_probes(path):
    try:
        devices = json.loads(read_text(path))
        if not isinstance(devices, list) or not devices:
            raise ValueError
        for device in devices:
            if not all(isinstance(device[key], str) for key in ("device", "d", "s", "b")):
                raise ValueError
            if device["type"] not in SIGNS:
                raise ValueError
    except (ValueError, TypeError, KeyError):
        raise ToolError(f"{path} is not a probe list of devices with device, type (nmos or pmos), d, s, b") from None
    return devices


def lookup(raw, node, device):
    if node == "0":
        return np.zeros_like(raw["time"])
    for name in node_names(node):
        if name in raw:
            return raw[name]
    raise ToolError(f"{raw.path} has no vector {node} of device {device}")


class Junction:
    def __init__(self, raw, probe, terminal):
        self.name = f"{TERMINALS[terminal]} of {probe['device']}"
        bulk = lookup(raw, probe["b"], probe["device"])
        diffusion = lookup(raw, probe[terminal], probe["device"])
        # forward bias is positive: bulk above an n diffusion, or a p diffusion above its well
        self.forward = SIGNS[probe["type"]] * (diffusion - bulk)


def main():
    parser = argparse.ArgumentParser(description="largest forward drain or source junction bias of every MOS device")
    parser.add_argument("--raw", required=True, help="ngspice ASCII transient rawfile")
    parser.add_argument("--probes", required=True, help="probe list written by tools/mos_probes.py")
    parser.add_argument("--window", required=True, metavar="T0:T1", help="window of junction_forward_max_v, s")
    parser.add_argument("--prefix", help="prefix of the figure name, joined with '_'")
    args = parser.parse_args()
    prefix = f"{args.prefix}_" if args.prefix else ""

    # read both junctions of every device
    raw = RawFile(args.raw)
    time = raw["time"]
    probes = read_probes(args.probes)
    junctions = [Junction(raw, probe, terminal) for probe in probes for terminal in TERMINALS]
    progress(f"{len(probes)} MOS devices, {len(time)} points from {time[0]:.4g} to {time[-1]:.4g} s")

    # forward bias, signed, so a window with every junction reversed prints a negative figure
    grid = window(time, args.window, "--window")
    result = worst(junctions, time, grid, lambda junction: junction.forward)
    progress(f"junction forward bias highest {result[0]:.4f} V at {result[2] * 1e9:.4f} ns, {result[1]}")
    figure(prefix + "junction_forward_max_v", result[0], "{:.4f}")


if __name__ == "__main__":
    run(main)
