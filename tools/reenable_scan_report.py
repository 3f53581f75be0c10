#!/usr/bin/env python3
# enable pulse scan record from signoff sim runs

import argparse
import datetime
import re
from pathlib import Path

from waveforms import ToolError, progress, read_text, run

CORNER_ORDER = ("tt", "slow", "fast")
VCE_LIMIT = 1.5
VEB_LIMIT = 0.5
PULSE = re.compile(r"^\* ([\d.]+) ns from ([\d.]+) ns, rising (in the gap|0\.25 ns before an impulse)$")
FIGURE = re.compile(r"^(pulse\d+_(?:width_ns|vce_max_v|veb_reverse_max_v)) = (\S+)$")


def deck_pulses(path):
    # widths and placements in the order of the deck's listing
    pulses = []
    for line in read_text(path).splitlines():
        match = PULSE.match(line.strip())
        if match:
            pulses.append((float(match.group(1)), "gap" if match.group(3) == "in the gap" else "near"))
    if not pulses:
        raise ToolError(f"{path} lists no enable pulse")
    return pulses


def run_figures(folder, bench):
    # per-pulse figures from the run's post log, or the reason that it has none
    logs = sorted(Path(folder).glob(f"spec/{bench}/*/post.log"))
    if not logs:
        return None
    values = {}
    for line in read_text(logs[0]).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ToolError(f"{logs[0]} has a figure that is not a number: {line.strip()}") from None
    return values


def failure(log):
    # first line of signoff's output that names an error
    try:
        text = read_text(log)
    except ToolError:
        return "no output"
    for line in text.splitlines():
        if "rror" in line or "too small" in line or "failed" in line:
            return line.strip()[:160]
    return "no figures"


def main():
    parser = argparse.ArgumentParser(description="write the enable pulse scan record")
    parser.add_argument("--runs", required=True, help="folder with one CORNER__BENCH folder and log for each run")
    parser.add_argument("--decks", required=True, help="folder of the scan decks")
    parser.add_argument("--corners", nargs="+", default=list(CORNER_ORDER), help="corners that the runs must cover")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--date", default=datetime.date.today().isoformat(), help="date of the runs")
    parser.add_argument("--out", required=True, help="markdown record to write")
    args = parser.parse_args()

    decks = sorted(Path(args.decks).glob("reenable_scan_*.sp"))
    if not decks:
        raise ToolError(f"{args.decks} holds no reenable_scan deck")

    # every pulse of every deck at every corner, a stopped run counted as failed
    results = {}
    failures = []
    missing = []
    for corner in args.corners:
        for deck in decks:
            bench = deck.stem
            folder = Path(args.runs) / f"{corner}__{bench}"
            pulses = deck_pulses(deck)
            values = run_figures(folder, bench) if folder.is_dir() else None
            complete = values is not None and all(f"pulse{n}_vce_max_v" in values and f"pulse{n}_veb_reverse_max_v"
                                                  in values for n in range(len(pulses)))
            log = Path(args.runs) / f"{corner}__{bench}.log"
            if not complete and not folder.is_dir() and not log.exists():
                missing.append((corner, bench, pulses))
                progress(f"{corner} {bench}: not run")
                for width, placement in pulses:
                    results[(corner, width, placement)] = "not run"
                continue
            if not complete:
                reason = failure(log)
                failures.append((corner, bench, pulses, reason))
                progress(f"{corner} {bench}: failed, {reason}")
                for width, placement in pulses:
                    results[(corner, width, placement)] = None
                continue
            for n, (width, placement) in enumerate(pulses):
                results[(corner, width, placement)] = (values[f"pulse{n}_vce_max_v"],
                                                       values[f"pulse{n}_veb_reverse_max_v"])
            progress(f"{corner} {bench}: {len(pulses)} pulses")

    # tables, one a corner
    def cell(value, limit):
        if value == "not run":
            return value
        return "stopped" if value is None else f"{value:.3f}" + (" (over)" if value > limit else "")

    def figures_of(value, index):
        return value if value in (None, "not run") else value[index]

    widths = sorted({width for _, width, _ in results})
    lines = ["# Enable pulse scan", "",
             "The scan lowers EN for every width from "
             f"{widths[0]:g} to {widths[-1]:g} ns in steps of {widths[1] - widths[0]:g} ns during an impulse burst "
             "at 2.625 V, once with the rise in the gap between impulses and once with the rise 0.25 ns before "
             "an impulse. Each figure is the worst from that EN fall to the next: the highest collector-emitter "
             f"voltage of a conducting npn13G2 (limit {VCE_LIMIT} V) and the largest reverse base-emitter voltage "
             f"(limit {VEB_LIMIT} V). A run that stopped is listed as stopped, and its pulses count as failed.", "",
             f"The runs were made on {args.date} with:", "", "```", args.command, "```", ""]
    over = 0
    for corner in args.corners:
        found = [value for (name, _, _), value in results.items() if name == corner and value not in (None, "not run")]
        stopped = sum(1 for (name, _, _), value in results.items() if name == corner and value is None)
        skipped = sum(1 for (name, _, _), value in results.items() if name == corner and value == "not run")
        over += stopped + sum(1 for vce, veb in found if vce > VCE_LIMIT or veb > VEB_LIMIT)
        lines += [f"## {corner}", ""]
        if found:
            lines += [f"Worst over the pulses that ran: {max(vce for vce, _ in found):.3f} V collector-emitter and "
                      f"{max(veb for _, veb in found):.3f} V reverse base-emitter, with {stopped} pulses in "
                      f"stopped runs and {skipped} not run.", ""]
        elif skipped and not stopped:
            lines += ["No run was made at this corner.", ""]
        else:
            lines += [f"Every run at this corner stopped or was not made ({stopped} pulses stopped, {skipped} not run).", ""]
        lines += ["| EN low (ns) | VCE, gap (V) | VEB, gap (V) | VCE, near (V) | VEB, near (V) |",
                  "|---|---|---|---|---|"]
        for width in widths:
            gap = results.get((corner, width, "gap"))
            near = results.get((corner, width, "near"))
            lines.append(f"| {width:g} | {cell(figures_of(gap, 0), VCE_LIMIT)} | {cell(figures_of(gap, 1), VEB_LIMIT)} | "
                         f"{cell(figures_of(near, 0), VCE_LIMIT)} | {cell(figures_of(near, 1), VEB_LIMIT)} |")
        lines.append("")
    lines += ["## Failures", ""]
    if failures:
        lines += ["| Corner | Deck | Widths (ns) | Reason |", "|---|---|---|---|"]
        for corner, bench, pulses, reason in failures:
            span = f"{pulses[0][0]:g} to {pulses[-1][0]:g}"
            lines.append(f"| {corner} | {bench} | {span} | {reason.replace('|', '/')} |")
    else:
        lines.append("Every run that was made completed.")
    lines.append("")
    if missing:
        lines += ["## Runs not made", "", "| Corner | Deck | Widths (ns) |", "|---|---|---|"]
        for corner, bench, pulses in missing:
            lines.append(f"| {corner} | {bench} | {pulses[0][0]:g} to {pulses[-1][0]:g} |")
        lines.append("")
    Path(args.out).write_text("\n".join(lines))
    progress(f"wrote {args.out}: {len(results)} pulses, {over} failed or over a limit, "
             f"{sum(len(pulses) for _, _, pulses in missing)} not run")


if __name__ == "__main__":
    run(main)
