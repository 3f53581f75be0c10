#!/usr/bin/env python3
# npn13G2 stress over a transient

import argparse
import json

import numpy as np

from waveforms import RawFile, ToolError, figure, parse_span, progress, read_text, run


def read_probes(path):
    try:
        devices = json.loads(read_text(path))
        if not isinstance(devices, list) or not devices:
            raise ValueError
        for device in devices:
            if not all(isinstance(device[key], str) for key in ("device", "c", "b", "e")):
                raise ValueError
            if not float(device["nx"]) > 0:
                raise ValueError
    except (ValueError, TypeError, KeyError):
        raise ToolError(f"{path} is not a probe list of devices with device, nx, c, b, e") from None
    return devices


def current_names(device):
    vector = f"@q.{device}.qnpn13g2[ic]"
    return [f"i({vector})", vector]


def node_names(node):
    names = [node]
    if node.lower().startswith("v(") and node.endswith(")"):
        names.append(node[2:-1])
    return names


class Device:
    def __init__(self, raw, probe):
        self.name = probe["device"]
        self.nx = float(probe["nx"])
        self.nodes = {terminal: self.lookup(raw, node_names(probe[terminal]), probe[terminal] == "0")
                      for terminal in "cbe"}
        self.ic = self.lookup(raw, current_names(self.name), False)

    def lookup(self, raw, names, ground):
        if ground:
            return np.zeros_like(raw["time"])
        for name in names:
            if name in raw:
                return raw[name]
        raise ToolError(f"{raw.path} has no vector {names[0]} of device {self.name}")


def window(time, text, what):
    start, stop = parse_span(text, what)
    if start < time[0] or stop > time[-1]:
        raise ToolError(f"{what} {start:.4g} to {stop:.4g} s is outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = time[(time > start) & (time < stop)]
    return np.concatenate([[start], inside, [stop]])


def worst(devices, time, grid, signal, valid=None):
    best = None
    for device in devices:
        values = np.interp(grid, time, signal(device))
        if valid is not None:
            values = np.where(valid(device), values, -np.inf)
        index = int(np.argmax(values))
        if np.isfinite(values[index]) and (best is None or values[index] > best[0]):
            best = (values[index], device.name, grid[index])
    return best


def main():
    parser = argparse.ArgumentParser(description="VCE, reverse VEB, base voltage and emitter current of every npn13G2")
    parser.add_argument("--raw", required=True, help="ngspice ASCII transient rawfile")
    parser.add_argument("--probes", required=True, help="probe list written by tools/npn_probes.py")
    parser.add_argument("--vce-window", metavar="T0:T1", help="window of vce_max_v, s")
    parser.add_argument("--conducting-ma", type=float, default=0.05, help="collector current above which VCE counts, mA")
    parser.add_argument("--veb-window", metavar="T0:T1", help="window of veb_reverse_max_v, s")
    parser.add_argument("--vb-at", type=float, metavar="T", help="time of vb_max_mv, s")
    parser.add_argument("--ic-window", metavar="T0:T1", help="window of ic_per_emitter_max_ma, s")
    parser.add_argument("--prefix", help="prefix of the figure names, joined with '_'")
    args = parser.parse_args()
    if not any((args.vce_window, args.veb_window, args.vb_at is not None, args.ic_window)):
        raise ToolError("give at least one of --vce-window, --veb-window, --vb-at, --ic-window")
    prefix = f"{args.prefix}_" if args.prefix else ""

    # read every device
    raw = RawFile(args.raw)
    time = raw["time"]
    devices = [Device(raw, probe) for probe in read_probes(args.probes)]
    progress(f"{len(devices)} npn13G2, {len(time)} points from {time[0]:.4g} to {time[-1]:.4g} s")

    # collector-emitter voltage while conducting
    if args.vce_window:
        grid = window(time, args.vce_window, "--vce-window")
        threshold = args.conducting_ma * 1e-3
        result = worst(devices, time, grid, lambda device: device.nodes["c"] - device.nodes["e"],
                       lambda device: np.interp(grid, time, device.ic) > threshold)
        if result is None:
            raise ToolError(f"no npn13G2 carries more than {args.conducting_ma} mA in --vce-window")
        progress(f"vce highest {result[0]:.4f} V at {result[2] * 1e9:.4f} ns in {result[1]}")
        figure(prefix + "vce_max_v", result[0], "{:.4f}")

    # reverse base-emitter voltage, signed
    if args.veb_window:
        grid = window(time, args.veb_window, "--veb-window")
        result = worst(devices, time, grid, lambda device: device.nodes["e"] - device.nodes["b"])
        progress(f"veb highest {result[0]:.4f} V at {result[2] * 1e9:.4f} ns in {result[1]}")
        figure(prefix + "veb_reverse_max_v", result[0], "{:.4f}")

    # base voltage at one time
    if args.vb_at is not None:
        if not time[0] <= args.vb_at <= time[-1]:
            raise ToolError(f"--vb-at {args.vb_at:.4g} s is outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")
        grid = np.array([args.vb_at])
        result = worst(devices, time, grid, lambda device: device.nodes["b"])
        progress(f"base highest {result[0] * 1e3:.3f} mV in {result[1]}")
        figure(prefix + "vb_max_mv", result[0] * 1e3, "{:.3f}")

    # collector current per emitter
    if args.ic_window:
        grid = window(time, args.ic_window, "--ic-window")
        result = worst(devices, time, grid, lambda device: device.ic / device.nx)
        progress(f"ic per emitter highest {result[0] * 1e3:.4f} mA at {result[2] * 1e9:.4f} ns in {result[1]}")
        figure(prefix + "ic_per_emitter_max_ma", result[0] * 1e3, "{:.4f}")


if __name__ == "__main__":
    run(main)
