#!/usr/bin/env python3
# POL window record from signoff sim values

import argparse
import csv
import datetime
import re
from pathlib import Path

from waveforms import ToolError, progress, run

FIGURES = ("pol_setup", "pol_hold", "pol_setup_rise", "pol_setup_fall", "pol_hold_rise", "pol_hold_fall")
CORNER_ORDER = ("tt", "slow", "fast")


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ToolError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for row in rows:
        if not all(row.get(key) for key in ("row", "where", "value", "netlist")):
            raise ToolError(f"{path} has a row without row, where, value or netlist: {row}")
        if row["row"] not in FIGURES:
            continue
        match = re.fullmatch(r"(\w+) temp=(-?[\d.]+)", row["where"])
        if not match:
            raise ToolError(f"{path} has a place that names no corner and temperature: '{row['where']}'")
        try:
            value = float(row["value"])
        except ValueError:
            raise ToolError(f"{path} has a value that is not a number: {row['value']}") from None
        key = (match.group(1), float(match.group(2)))
        values.setdefault(key, {})[row["row"]] = value
    return values


def corner_rank(corner):
    return CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)


def main():
    parser = argparse.ArgumentParser(description="write the POL setup and hold record from the values of each run")
    parser.add_argument("--values", nargs="+", required=True, help="values.csv of each signoff sim run")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--commands", required=True, help="file with the signoff command of each run, one a line")
    parser.add_argument("--logs", nargs="+", required=True, help="signoff's output of each run")
    parser.add_argument("--expect", nargs="+", required=True, help="CORNER:TEMP that the runs must cover")
    parser.add_argument("--date", default=datetime.date.today().isoformat(), help="date of the runs")
    parser.add_argument("--out", required=True, help="markdown record to write")
    args = parser.parse_args()

    # gather setup and hold at each corner and temperature
    values = {}
    for path in args.values:
        found = read_values(path)
        if not found:
            raise ToolError(f"{path} holds no pol_setup or pol_hold value, so its run failed")
        for key, entry in found.items():
            if key in values:
                raise ToolError(f"{key[0]} at {key[1]:g} C appears in two runs")
            values[key] = entry
        progress(f"{path}: {len(found)} corners and temperatures")
    missing = [f"{corner} {temp:g} C" for (corner, temp), entry in values.items()
               if any(name not in entry for name in FIGURES)]
    if missing:
        raise ToolError(f"setup or hold is missing at {', '.join(missing)}")
    for place in args.expect:
        corner, _, temp = place.partition(":")
        try:
            key = (corner, float(temp))
        except ValueError:
            raise ToolError(f"--expect takes CORNER:TEMP, got '{place}'") from None
        if key not in values:
            raise ToolError(f"no run gave setup and hold at {corner} {temp} C")

    try:
        commands = [line for line in Path(args.commands).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ToolError(f"cannot read {args.commands}: {error.strerror}") from None
    if len(commands) != len(args.values):
        raise ToolError(f"{args.commands} lists {len(commands)} commands for {len(args.values)} runs")

    # blocks that kept their schematic, as signoff names them
    schematic = set()
    for path in args.logs:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ToolError(f"cannot read {path}: {error.strerror}") from None
        match = re.search(r"^Not a sign-off\. Schematic of (.+); runs in ", text, re.MULTILINE)
        if not match:
            raise ToolError(f"{path} does not say which blocks were simulated from their schematics")
        schematic.update(name.strip() for name in match.group(1).split(","))

    # table, worst case last
    lines = ["| Corner | Temperature (°C) | Setup (ns) | Hold (ns) | Setup, rise (ns) | Setup, fall (ns) "
             "| Hold, rise (ns) | Hold, fall (ns) |", "|---|---|---|---|---|---|---|---|"]
    for (corner, temp) in sorted(values, key=lambda key: (corner_rank(key[0]), key[0], key[1])):
        entry = values[(corner, temp)]
        numbers = " | ".join(f"{entry[name]:.2f}" for name in FIGURES)
        lines.append(f"| {corner} | {temp:g} | {numbers} |")
    worst = " | ".join(f"{max(entry[name] for entry in values.values()):.2f}" for name in FIGURES)
    lines.append(f"| worst | | {worst} |")
    runs = "\n".join(commands)

    text = f"""Generated by tools/pol_window_report.py from the runs of `{args.command}`.

# POL setup and hold record

The testbench `benches/pol_window.sp` sends 62 Gaussian monocycles 5 ns apart through the whole modulator, with POL driven through the kit's sg13g2_buf_4. The runs took {", ".join(sorted(schematic))} from their schematics and every other block from its extracted layout. Each impulse meets one POL edge, and the edge moves from 2 ns before the impulse centre to 1 ns after it in 0.1 ns steps, once as a rising and once as a falling edge. The setup time is the shortest lead of the POL edge at the pin, before the impulse centre, from which on every impulse of the scan carries the new sign with a correlation of at least 0.9. The hold time is the shortest lag after the centre from which on every impulse keeps the old sign with a correlation of at least 0.9. A negative hold time means that an edge up to that much before the centre still leaves the impulse with the old sign. Setup and hold are the larger of the two edges, and every figure is read at the scan's 0.1 ns steps.

{chr(10).join(lines)}

Command: `{args.command}`, run on {args.date}. It ran these, one after the other:

```
{runs}
```
"""
    Path(args.out).write_text(text)
    progress(f"{len(values)} corners and temperatures written to {args.out}")


if __name__ == "__main__":
    run(main)
