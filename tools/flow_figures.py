#!/usr/bin/env python3
# slack and violation figures of the routed controller

import argparse
import math
import re

from waveforms import ToolError, figure, progress, read_text, run

TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns", "slew_violations", "capacitance_violations",
               "fanout_violations", "antenna_violations", "cells", "cell_area_um2")
COUNTED = ("slew_violations", "capacitance_violations", "fanout_violations")

# Global density rules of the kit's deck. They are met by fill on the finished chip,
# where the controller is one small part of the macro, so a block is not judged on them.
DENSITY_RULES = re.compile(r"^(AFil\.g/g1|AFil\.g2/g3|GFil\.g|M[1-5]\.j/k|M[1-5]Fil\.h/k|TM[12]\.c/d)$")


def read_timing(path):
    # one corner's figures, each key exactly once
    values = {}
    corner = None
    for line in read_text(path).splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if not match:
            continue
        name, text = match.groups()
        if name == "corner":
            corner = text
            continue
        if name not in TIMING_KEYS:
            continue
        if name in values:
            raise ToolError(f"{path}: {name} is printed twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise ToolError(f"{path}: {name} is not a number ({text})") from None
        if not math.isfinite(values[name]) or abs(values[name]) > 1e6:
            raise ToolError(f"{path}: {name} is {text}, so no path was timed")
    missing = [name for name in TIMING_KEYS if name not in values]
    if corner is None or missing:
        raise ToolError(f"{path}: no {'corner' if corner is None else ', '.join(missing)}, the timing run did not finish")
    return corner, values


def count_route_drc(path):
    # the detailed router's report lists one "violation type" line a marker
    text = read_text(path)
    count = len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))
    if count == 0 and text.strip():
        raise ToolError(f"{path}: text without any violation entry, not a router report")
    return count


def count_klayout_drc(path):
    # markers of the KLayout report by rule, density rules apart
    text = read_text(path)
    if "<report-database>" not in text or "</report-database>" not in text:
        raise ToolError(f"{path}: not a complete KLayout report database")
    items = re.findall(r"<item>.*?<category>([^<]*)</category>.*?</item>", text, flags=re.DOTALL)
    if text.count("<item>") != len(items):
        raise ToolError(f"{path}: an item without a rule")
    counted = 0
    density = 0
    for category in items:
        rule = category.strip().strip("'")
        if DENSITY_RULES.match(rule):
            density += 1
        else:
            counted += 1
            progress(f"flow_figures: DRC marker {rule}")
    return counted, density


def main():
    parser = argparse.ArgumentParser(description="worst slack over the corners and the sum of all violations")
    parser.add_argument("--timing", nargs="+", required=True, help="log of flow/timing.tcl, one a corner")
    parser.add_argument("--route-drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--klayout-drc", required=True, help="KLayout report database of the kit's deck")
    parser.add_argument("--corners", default="slow,fast", help="corners that must all be present")
    args = parser.parse_args()

    corners = {}
    for path in args.timing:
        corner, values = read_timing(path)
        if corner in corners:
            raise ToolError(f"{path}: corner {corner} given twice")
        corners[corner] = values
    wanted = args.corners.split(",")
    if sorted(corners) != sorted(wanted):
        raise ToolError(f"corners {', '.join(sorted(corners))} timed, {', '.join(wanted)} needed")

    worst = None
    for corner, values in corners.items():
        progress(f"flow_figures: {corner} setup {values['setup_slack_ns']:.3f} ns, hold {values['hold_slack_ns']:.3f} ns, "
                 f"{values['cells']:.0f} cells, {values['cell_area_um2']:.1f} um2")
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if worst is None or values[name] < worst[0]:
                worst = (values[name], corner, name)

    route = count_route_drc(args.route_drc)
    klayout, density = count_klayout_drc(args.klayout_drc)
    antenna = max(values["antenna_violations"] for values in corners.values())
    electrical = sum(values[name] for values in corners.values() for name in COUNTED)
    progress(f"flow_figures: worst slack is {worst[2].split('_')[0]} at {worst[1]}; routing DRC {route}, "
             f"KLayout DRC {klayout} ({density} global density markers left to chip fill), antenna {antenna:.0f}, "
             f"slew, capacitance and fanout {electrical:.0f}")

    figure("worst_slack_ns", worst[0], "{:.4f}")
    figure("violations", route + klayout + antenna + electrical, "{:.0f}")


if __name__ == "__main__":
    run(main)
