#!/usr/bin/env python3
# datasheet from a sign-off run and the recorded files

import argparse
import csv
import json
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from waveforms import ToolError, progress, read_table, read_text, run

MAIN = "biphase"
MODEL_BENCHES = ("model",)
CONTROLLER_BENCHES = ("logic", "flow")
CONTROLLER_FIGURES = ("logic.failures", "logic.unknown_outputs", "flow.worst_slack_ns", "flow.violations")
NOT_EXTRACTED = re.compile(r"^(.*): simulated from the SPICE netlist, with no layout extracted$")

# groups of the characteristics tables, by bench
GROUPS = [
    ("Small-signal", ("sparam",)),
    ("Impulses", ("burst",)),
    ("Large signal", ("compression",)),
    ("Polarity drive", ()),
    ("Supply rejection", ("supply",)),
    ("Power, wake-up and power-down", ("wakeup", "powerdown", "reenable_short", "reenable_window", "reenable_long_gap",
                                       "reenable_long_near", "rewake_short", "rewake_window", "rewake_long_gap",
                                       "rewake_long_near", "powerup")),
    ("MUTE", ("mute",)),
    ("Device stress", ()),
    ("Controller on transistors", ("ctrl_burst",)),
]
OWN_SECTIONS = ("Polarity drive", "Power, wake-up and power-down", "MUTE", "Controller on transistors")
# benches whose rows stay in their own section, stress figures included
OWN_BENCHES = {"mute": "MUTE"}
FIGURE_GROUPS = {
    "vce_max_v": "Device stress",
    "veb_reverse_max_v": "Device stress",
    "ic_per_emitter_max_ma": "Device stress",
    "vb_max_mv": "Device stress",
    "power_mw": "Power, wake-up and power-down",
    "pol_delay_ns": "Polarity drive",
    "quad_drive_min_mv": "Polarity drive",
    "state_gain_difference_db": "Polarity drive",
}
# the stimulus that a row's figure holds for, where the row's places do not show it
STIMULUS = {
    "wake_up": "6.5 GHz tone; lower frequencies of the band settle later",
    "vce_at_powerup": "VDDA and VDDD ramped over 0.2 µs",
}
PLOTS = ("sds21.png", "phase.png", "s11.png", "burst.png", "wakeup.png")
SPARAM_COLUMNS = ["frequency"] + [f"{name}_{part}" for name in ("s11", "s21", "s12", "s22") for part in ("re", "im")]
BAND = (3.1e9, 10.6e9)


def fmt(value):
    if value is None:
        return "–"
    return f"{value:.4g}"


def word_list(names):
    return " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else "".join(names)


def cell_text(text):
    return text.replace("|", "\\|")


# configuration files

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ToolError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ToolError(f"{path} is not valid TOML: {error}") from None


def load_config(path, root):
    # follow includes, marking which rows come from a locked limits file
    data = load_toml(path)
    specs, corners = [], []
    include = data.get("include")
    if include:
        included = load_config(root / include, root)
        specs += included["specs"]
        corners += included["corners"]
    locked = str(path).endswith(".limits.toml")
    for spec in data.get("spec", []):
        specs.append(dict(spec, locked=locked))
    corners += data.get("corner", [])
    cells = list(data.get("library", {}).get("cells", []))
    cells += [cell["name"] for cell in data.get("cell", []) if cell["name"] not in cells]
    return {"specs": specs, "corners": corners, "cells": cells, "kind": data.get("kind")}


# run files

def read_values(path):
    text = read_text(path)
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or list(rows[0].keys()) != ["row", "where", "value", "unit", "netlist"]:
        raise ToolError(f"{path} is not a values table with row, where, value, unit and netlist")
    values = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise ToolError(f"{path} has a value that is not a number: {row}") from None
        if not math.isfinite(value) or not row["row"] or not row["where"]:
            raise ToolError(f"{path} has a garbled row: {row}")
        values.setdefault(row["row"], []).append((row["where"], value, row["netlist"]))
    return values


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ToolError(f"{path} is not JSON: {error}") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise ToolError(f"{path} has no '{key}'")
    return report


def extracted_blocks(report, cells):
    # the spec check notes the blocks that kept their schematic
    schematic = set()
    for note in report["checks"].get("spec", {}).get("notes", []):
        match = NOT_EXTRACTED.match(note)
        if match:
            schematic.update(name.strip() for name in match.group(1).split(","))
    return [cell for cell in cells if cell not in schematic], [cell for cell in cells if cell in schematic]


def gds_area(path):
    # bounding box of the top cell, through the Python that has klayout
    python = os.environ.get("PYTHON_EXE", "python3")
    script = ("import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); "
              "box = layout.top_cell().dbbox(); print(box.width(), box.height())")
    try:
        result = subprocess.run([python, "-c", script, str(path)], capture_output=True, text=True, timeout=120)
        width, height = (float(word) for word in result.stdout.split())
    except (OSError, ValueError, subprocess.TimeoutExpired):
        raise ToolError(f"cannot read the size of {path} with {python} and klayout") from None
    return width * height


# recorded files

def markdown_table(text, path, first_header):
    # the first table whose header starts with first_header
    lines = text.splitlines()
    for index, line in enumerate(lines):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == first_header:
            header = cells
            rows = []
            for row in lines[index + 2:]:
                if not row.startswith("|"):
                    break
                rows.append(dict(zip(header, [cell.strip() for cell in row.strip().strip("|").split("|")])))
            if not rows:
                raise ToolError(f"{path} has an empty table")
            return rows
    raise ToolError(f"{path} has no table that starts with '{first_header}'")


def first_table(text, path):
    # the lines of the first markdown table, as they stand
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("|")), None)
    if start is None or start + 2 >= len(lines) or not lines[start + 1].startswith("|---"):
        raise ToolError(f"{path} has no table")
    table = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        table.append(line)
    return table


def power_down_cycles(path):
    match = re.search(r"parameter\s+int\s+POWER_DOWN_CYCLES\s*=\s*(\d+)", read_text(path))
    if not match:
        raise ToolError(f"{path} sets no POWER_DOWN_CYCLES")
    return int(match.group(1))


def read_pol_window(path):
    text = read_text(path)
    rows = markdown_table(text, path, "Corner")
    window = []
    for row in rows:
        if row.get("Corner") == "worst":
            continue
        try:
            window.append((row["Corner"], float(row["Temperature (°C)"]), float(row["Setup (ns)"]),
                           float(row["Hold (ns)"])))
        except (KeyError, ValueError):
            raise ToolError(f"{path} has a garbled row: {row}") from None
    command = re.search(r"^Command: `([^`]+)`, run on (\d{4}-\d{2}-\d{2})\.", text, re.MULTILINE)
    if not command:
        raise ToolError(f"{path} does not say which command made it and when")
    return window, command.group(1), command.group(2)


def read_crossings(path):
    text = read_text(path)
    rows = markdown_table(text, path, "Corner")
    crossings = {}
    failed = []
    for row in rows:
        if row.get("Row", "").startswith("no value"):
            failed.append(f"{row['Corner']} {row['Bench']}")
            continue
        try:
            value = float(row["Worst"])
        except (KeyError, ValueError):
            raise ToolError(f"{path} has a garbled row: {row}") from None
        crossings.setdefault(row["Row"], []).append((row["Corner"], row["Where"], value))
    return crossings, failed


# rows of the characteristics tables

def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{fmt(spec['min'])} to {fmt(spec['max'])}"
    elif "min" in spec:
        text = f"≥ {fmt(spec['min'])}"
    else:
        text = f"≤ {fmt(spec['max'])}"
    text += f" {unit}" if unit else ""
    owner = "specification" if spec["locked"] else "project"
    return text + (f", {owner}, stretch" if spec.get("stretch") else f", {owner}")


def met(spec, values):
    return all(("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
               for value in values)


def conditions(entries, corners):
    # corners, temperatures, supplies and samples named by the places of one row
    names, temps, supplies, samples = [], set(), set(), set()
    for where, _, _ in entries:
        words = where.split()
        if words[0] not in names:
            names.append(words[0])
        for word in words[1:]:
            if word.startswith("temp="):
                temps.add(float(word[5:]))
            elif word.startswith("vdd="):
                supplies.add(float(word[4:]))
        if len(words) == 3 and words[1] == "sample":
            samples.add(int(words[2]))
    order = [corner["name"] for corner in corners]
    names.sort(key=lambda name: order.index(name) if name in order else len(order))
    text = ", ".join(names)
    if temps:
        text += " at " + ", ".join(f"{temp:g}" for temp in sorted(temps)) + " °C"
    elif len(names) == 1 and names[0] in order:
        corner = corners[order.index(names[0])]
        text += f" ({corner['vdd']:g} V, {corner['temp']:g} °C)"
    if supplies:
        text += " at " + ", ".join(f"{vdd:g}" for vdd in sorted(supplies)) + " V"
    if samples:
        text += f", {len(samples)} mismatch samples each"
    return text


def row_conditions(spec, entries, corners):
    # the places of one row, and its stimulus where the places do not show it
    text = conditions(entries, corners)
    return f"{text}, {STIMULUS[spec['name']]}" if spec["name"] in STIMULUS else text


def typical(entries):
    # the tt value at the row's own conditions, at 27 C where the row sweeps temperature
    for wanted in ("tt", "tt temp=27"):
        for where, value, _ in entries:
            if where == wanted:
                return value
    plain = [value for where, value, _ in entries if where.startswith("tt ") and "sample" not in where
             and "temp=" not in where]
    return plain[0] if len(plain) == 1 else None


def group_of(spec):
    bench, figure = spec["figure"].split(".", 1)
    if bench in OWN_BENCHES:
        return OWN_BENCHES[bench]
    if figure in FIGURE_GROUPS:
        return FIGURE_GROUPS[figure]
    for title, benches in GROUPS:
        if bench in benches:
            return title
    return "Other"


def characteristics(specs, values, corners, source, pending=()):
    tables = {title: [] for title, _ in GROUPS}
    tables["Other"] = []
    missed = []
    for spec in specs:
        bench = spec["figure"].split(".", 1)[0]
        if bench in MODEL_BENCHES + CONTROLLER_BENCHES:
            continue
        entries = values.get(spec["name"])
        if spec["name"] in pending:
            # an open row may have values from only some of its runs, or none
            numbers = [value for _, value, _ in entries or []]
            tables[group_of(spec)].append(
                f"| {cell_text(spec['about'])} (`{spec['name']}`) | open in `signoff/pending` "
                f"| {fmt(min(numbers)) if numbers else fmt(None)} | – | {fmt(max(numbers)) if numbers else fmt(None)} "
                f"| {spec.get('unit', '')} | {limit_text(spec)} | open | {source(entries or [])} |")
            continue
        if not entries:
            raise ToolError(f"row {spec['name']} ({spec['figure']}) has no value in the run")
        numbers = [value for _, value, _ in entries]
        status = "met" if met(spec, numbers) else "missed"
        if status == "missed":
            missed.append(spec["name"])
        tables[group_of(spec)].append(
            f"| {cell_text(spec['about'])} (`{spec['name']}`) | {row_conditions(spec, entries, corners)} | {fmt(min(numbers))} "
            f"| {fmt(typical(entries))} | {fmt(max(numbers))} | {spec.get('unit', '')} | {limit_text(spec)} "
            f"| {status} | {source(entries)} |")
    return tables, missed


def output_reflection(spec_dir, corners, source):
    """Highest S22 over the band in both POL states, at every corner and temperature of the sparam bench."""
    entries = []
    folder = spec_dir / "sparam"
    for run_folder in sorted(folder.glob("*_temp_*")):
        corner, temp = run_folder.name.split("_temp_", 1)
        worst = None
        for state in ("on", "off"):
            table = read_table(run_folder / f"sparam_{state}.txt", SPARAM_COLUMNS)
            band = (table["frequency"] >= BAND[0] * (1 - 1e-9)) & (table["frequency"] <= BAND[1] * (1 + 1e-9))
            if band.sum() < 2:
                raise ToolError(f"{run_folder / f'sparam_{state}.txt'} has fewer than two points in the band")
            magnitude = np.abs(table["s22_re"][band] + 1j * table["s22_im"][band])
            if np.any(magnitude == 0):
                raise ToolError(f"{run_folder / f'sparam_{state}.txt'} has an S22 of zero")
            highest = float(20 * np.log10(magnitude.max()))
            worst = highest if worst is None else max(worst, highest)
        entries.append((f"{corner} temp={temp}", worst, ""))
    if not entries:
        raise ToolError(f"{folder} holds no sparam run at a corner and temperature")
    numbers = [value for _, value, _ in entries]
    return (f"| Output reflection S22, 100 Ω differential, highest over 3.1 to 10.6 GHz in both POL states "
            f"| {conditions(entries, corners)} | {fmt(min(numbers))} | {fmt(typical(entries))} | {fmt(max(numbers))} "
            f"| dB | none | – | {source(entries)} |")


def read_pending(path, config):
    """Names of the spec rows of one configuration that the open list names."""
    names = set()
    for line in read_text(path).splitlines():
        words = line.split()
        if words and words[0].startswith(f"{config}:spec:"):
            names.add(words[0].split(":", 2)[2])
    return names


def read_open_items(path):
    """Items of the open list that name no row: parts not built or records not run again."""
    items = []
    for line in read_text(path).splitlines():
        words = line.split(None, 1)
        if words and ":" not in words[0]:
            if len(words) < 2:
                raise ToolError(f"{path} has an item with no reason: {line}")
            items.append((words[0], re.sub(r"^open:\s*", "", words[1].strip())))
    return items


def passives_crossings(config):
    """Rows of the crossings configuration, worst over temperature at each passives crossing."""
    corner_names = [corner["name"] for corner in config["corners"]]
    lines = ["| Row | " + " | ".join(corner_names) + " | Limit | Status |",
             "|---|" + "---|" * len(corner_names) + "---|---|"]
    for spec in config["specs"]:
        entries = config["values"].get(spec["name"])
        if not entries:
            raise ToolError(f"the crossings run has no value of row {spec['name']}")
        worst = []
        for name in corner_names:
            numbers = [value for where, value, _ in entries if where.split()[0] == name]
            if not numbers:
                raise ToolError(f"the crossings run has no value of row {spec['name']} at {name}")
            worst.append(min(numbers) if "min" in spec else max(numbers))
        limit = limit_text(spec).rsplit(",", 1)[0]
        status = "met" if met(spec, worst) else "missed"
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        cells = [f"{fmt(value)}{unit}" for value in worst]
        lines.append(f"| `{spec['name']}` | " + " | ".join(cells) + f" | {limit} | {status} |")
    return lines


def density_markers(spec_dir):
    """Global density markers that the flow bench counted apart from its violations."""
    logs = sorted((spec_dir / "flow").glob("*/command.log"))
    if not logs:
        raise ToolError(f"{spec_dir / 'flow'} holds no flow bench log")
    pattern = re.compile(r"KLayout DRC (\d+) \((\d+) global density markers left to chip fill\)")
    for path in logs:
        match = pattern.search(read_text(path))
        if match:
            return int(match.group(2))
    raise ToolError(f"no flow bench log in {spec_dir / 'flow'} counts the global density markers")


# the document

def main():
    parser = argparse.ArgumentParser(description="write the datasheet from a sign-off run and the recorded files")
    parser.add_argument("--run", required=True, help="folder of the run, holding one folder a configuration")
    parser.add_argument("--run-label", required=True, help="what the run was, printed beside its figures")
    parser.add_argument("--signoff", default="signoff", help="folder of the configurations")
    parser.add_argument("--pol-window", default="doc/pol_window.md")
    parser.add_argument("--crossings", default="doc/crossings_table.md")
    parser.add_argument("--model-record", default="doc/model_record.md")
    parser.add_argument("--controller", default="rtl/biphase_ctrl.sv", help="the controller's RTL, for its constants")
    parser.add_argument("--figures", default="datasheet", help="folder of the plots, relative to the folder of --out")
    parser.add_argument("--pending", default="signoff/pending", help="the list of open items")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args()
    root = Path(args.signoff).resolve().parent
    run_dir = Path(args.run)
    out = Path(args.out)

    # configurations and their runs
    configs = {}
    for path in sorted(Path(args.signoff).glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        config = load_config(path, root)
        config["values"] = read_values(run_dir / path.stem / "spec" / "values.csv")
        config["report"] = read_report(run_dir / path.stem / "report.json")
        configs[path.stem] = config
        progress(f"{path.stem}: {sum(len(rows) for rows in config['values'].values())} values, "
                 f"verdict {config['report']['verdict']}")
    if MAIN not in configs:
        raise ToolError(f"no {MAIN}.toml in {args.signoff}")
    main_config = configs[MAIN]
    corners = main_config["corners"]
    extracted, schematic = extracted_blocks(main_config["report"], main_config["cells"])
    drawn = {name: config for name, config in configs.items() if name != MAIN and config["kind"] == "analog"}

    # signoff labels every whole-modulator value schematic, so the report's notes tell what was extracted
    def main_source(entries):
        return "T" if extracted else "S"

    # recorded files
    window, window_command, window_date = read_pol_window(args.pol_window)
    crossings, crossing_failures = read_crossings(args.crossings)
    model_record = Path(args.model_record)
    figures_dir = out.parent / args.figures
    for name in PLOTS:
        if not (figures_dir / name).exists():
            raise ToolError(f"plot {figures_dir / name} is missing, run tools/plot_datasheet.py first")
    progress(f"pol window: {len(window)} corners, crossings: {len(crossings)} rows")

    pending = read_pending(args.pending, MAIN)
    tables, missed = characteristics(main_config["specs"], main_config["values"], main_config["corners"], main_source,
                                     pending)
    tables["Small-signal"].append(output_reflection(run_dir / MAIN / "spec", corners, main_source))
    specs = {spec["name"]: spec for spec in main_config["specs"]}
    values = main_config["values"]

    lines = [f"Generated by tools/datasheet.py (`make datasheet`) from {args.run_label} and the records in doc/.", ""]
    add = lines.append

    # description
    temps = sorted({corner["temp"] for corner in corners})
    vdd = sorted({corner["vdd"] for corner in corners})
    vddd = sorted({corner.get("params", {}).get("vddd") for corner in corners})
    add("# jar-biphase-macro datasheet")
    add("")
    add("jar-biphase-macro is a biphase (BPSK) modulator hard macro for impulse-radio UWB transmitters in IHP SG13G2. "
        "It sits between a single-ended pulse generator and a differential antenna driver, and passes each impulse "
        "either as it came or inverted, across 3.1 to 10.6 GHz. A double-balanced npn13G2 Gilbert cell does the "
        "inversion: its upper quad commutates the signal current, and the polarity bit is applied only in the gap "
        "between impulses. MUTE balances the quad drive so that nothing reaches the output while the bias settles, "
        "and EN powers the macro down between bursts.")
    add("")
    add(f"Every figure on this sheet comes from {args.run_label}, unless its section names a record. "
        "The Source column says what was simulated:")
    add("")
    if extracted:
        add(f"- T: the whole modulator at transistor level, with {word_list(extracted)} from the extracted "
            f"layout and {word_list(schematic) or 'no other block'} from the schematic with estimated wire loads.")
    else:
        add("- S: the whole modulator at transistor level, from the schematics with estimated wire loads.")
    add("- L: one drawn block alone, from its extracted layout.")
    add("- M: the real-number model against the transistors.")
    add("- C: the controller's logic simulation and flow.")
    add("")
    verdicts = ", ".join(f"{name} SIGNOFF {config['report']['verdict']}" for name, config in configs.items())
    add(f"The run ended in {verdicts}.")
    add("")

    # block diagram
    add("## Block diagram")
    add("")
    add("```")
    add(" VDDA ─bond─┬─ decoupling")
    add("            └─ header (sg13_hv_pmos) ── VDDA_SW ── every collector load and bias divider")
    add(" RFIN ─pad─ Cin ─▶ input_converter ─Cc─▶ gilbert_core ─▶ output_buffer ─▶ OUTP/OUTN ─pad─ 100 Ω diff")
    add("                   (CB + CE pair)        lower pair + quad  (followers + tails)")
    add("                                               ▲ QP/QN")
    add(" POL, MUTE (1.2 V) ──────────────────▶ threshold_switch")
    add(" EN (1.2 V), IREF ───────────────────▶ bias_mirror ──▶ bias lines, header gate, rail drain, clamps")
    add("```")
    add("")
    add("| Block | Job | Netlist in the whole-modulator runs |")
    add("|---|---|---|")
    jobs = {
        "input_converter": "splits the 50 Ω single-ended input into a differential current (common-base and common-emitter pair)",
        "gilbert_core": "degenerated lower pair and the switching quad",
        "threshold_switch": "turns POL into the quad drive on the switched rail, and balances it for MUTE",
        "output_buffer": "emitter followers with current-source tails into 100 Ω differential",
        "bias_mirror": "mirrors IREF to every tail, switches the rail and clamps every base in power-down",
    }
    for cell in main_config["cells"]:
        kind = "extracted layout" if cell in extracted else "schematic"
        add(f"| {cell} | {jobs.get(cell, '')} | {kind} |")
    add("")

    # pins
    add("## Pins")
    add("")
    add("| Pin | Direction | Domain | Function |")
    add("|---|---|---|---|")
    add("| RFIN | input | analog | single-ended impulse input, 50 Ω, AC-coupled inside the macro |")
    add("| OUTP, OUTN | output | analog | differential output into 100 Ω differential |")
    add("| POL | input | logic | 1 passes the impulse, 0 inverts it |")
    add("| MUTE | input | logic | 1 balances the quad drive, so the output carries no signal |")
    add("| EN | input | logic | 1 active, 0 power-down |")
    add("| IREF | input | analog | reference current, opened by a series switch in power-down |")
    add("| VDDA, VSSA | supply | analog | analog supply, through bond wires |")
    add("| VDDD, VSSD | supply | logic | logic supply for the input side of the level shifters |")
    add("")

    # operating conditions
    add("## Operating conditions")
    add("")
    add("| Condition | Min | Max | Unit |")
    add("|---|---|---|---|")
    add(f"| Analog supply VDDA | {fmt(vdd[0])} | {fmt(vdd[-1])} | V |")
    add(f"| Logic supply VDDD | {fmt(vddd[0])} | {fmt(vddd[-1])} | V |")
    add(f"| Junction temperature | {fmt(temps[0])} | {fmt(temps[-1])} | °C |")
    add("")
    add("The testbenches drive RFIN from 50 Ω, load OUTP and OUTN with 100 Ω differential, put 40 fF of pad "
        "capacitance on every analog pin, reach the supplies through 1 nH bond wires, take IREF from an "
        "sg13_hv_pmos mirror on VDDA and drive every logic pin through the kit's sg13g2_buf_4. "
        "The corners of the run are:")
    add("")
    add("| Corner | Transistors | VDDA (V) | VDDD (V) | Temperature (°C) | Resistors, capacitors, HBT |")
    add("|---|---|---|---|---|---|")
    for corner in corners:
        passives = ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
        add(f"| {corner['name']} | {corner['process']} | {fmt(corner['vdd'])} | "
            f"{fmt(corner.get('params', {}).get('vddd'))} | {fmt(corner['temp'])} | {passives} |")
    add("")

    # electrical characteristics
    add("## Electrical characteristics")
    add("")
    add(f"Min and max are taken over every place that a row names (corners, temperatures, supplies and mismatch "
        f"samples). Typ is the tt value at the row's own conditions. Run: {args.run_label}.")
    add("")
    header = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |",
              "|---|---|---|---|---|---|---|---|---|"]
    for title in [title for title, _ in GROUPS] + ["Other"]:
        if not tables[title] or title in OWN_SECTIONS:
            continue
        add(f"### {title}")
        add("")
        lines.extend(header)
        lines.extend(tables[title])
        add("")
    if missed:
        add(f"The run missed these rows: {', '.join(missed)}.")
        add("")
    add("The plots show the tt, slow and fast corners, each at its own supply and temperature.")
    add("")
    add(f"![Sds21 in both POL states]({args.figures}/sds21.png)")
    add("")
    add(f"![Phase difference between the POL states]({args.figures}/phase.png)")
    add("")
    add(f"![Input reflection]({args.figures}/s11.png)")
    add("")
    add(f"![Impulse burst at tt]({args.figures}/burst.png)")
    add("")

    # crossings
    add("### Crossings of the ranges")
    add("")
    add("The whole-modulator benches sparam, active, wakeup and powerdown were also run once at crossings of the "
        "specification's ranges (slow and cold, fast and hot or cold at low supply, passives against transistors), "
        "recorded in `doc/crossings_table.md` by `make crossings`. The table gives the least and greatest value of "
        "each row over those crossings.")
    add("")
    if "crossings" in configs:
        add("The two passives crossings, slow transistors with low-sheet resistors and small capacitors "
            "(passives_low) and the reverse (passives_high), both at 2.5 V, are also judged in every sign-off run by "
            "a configuration of their own (`signoff/crossings.toml`), which runs the sparam bench at -40, 27 and "
            f"85 °C with the specification's limits. Its verdict in {args.run_label} was "
            f"{configs['crossings']['report']['verdict']}, and the table gives the worst value over temperature.")
        add("")
        for line in passives_crossings(configs["crossings"]):
            add(line)
        add("")
    add("| Row | Least | Greatest | Unit | Limit | Status |")
    add("|---|---|---|---|---|---|")
    for name, entries in crossings.items():
        if name not in specs:
            raise ToolError(f"{args.crossings} names row {name}, which no configuration has")
        spec = specs[name]
        numbers = [value for _, _, value in entries]
        status = "met" if met(spec, numbers) else "missed at " + ", ".join(
            where for where, value in ((where, value) for _, where, value in entries) if not met(spec, [value]))
        label = f"`{name}` ({STIMULUS[name]})" if name in STIMULUS else f"`{name}`"
        add(f"| {label} | {fmt(min(numbers))} | {fmt(max(numbers))} | {spec.get('unit', '')} | {limit_text(spec)} | {status} |")
    add("")
    if crossing_failures:
        add(f"These crossing runs gave no value: {', '.join(crossing_failures)}.")
        add("")

    # polarity timing
    setup = max(entry[2] for entry in window)
    hold = max(entry[3] for entry in window)
    period = 5.0
    add("## POL setup and hold")
    add("")
    add("POL must not change while an impulse passes. The setup time is the shortest lead of a POL edge at the pin "
        "before an impulse centre for which that impulse carries the new sign with a correlation of at least 0.9, "
        "and the hold time is the shortest lag after the centre for which it keeps the old sign. A negative hold "
        "time means that an edge that much before the centre still leaves the impulse with the old sign. "
        f"Record: `{window_command}`, run on {window_date} (`doc/pol_window.md`), whole modulator, Source T.")
    add("")
    add("| Corner | Temperature (°C) | Setup (ns) | Hold (ns) |")
    add("|---|---|---|---|")
    for corner, temp, entry_setup, entry_hold in window:
        add(f"| {corner} | {temp:g} | {entry_setup:.2f} | {entry_hold:.2f} |")
    add(f"| worst | | {setup:.2f} | {hold:.2f} |")
    add("")
    middle = (hold + period - setup) / 2
    add(f"With impulses {period:g} ns apart, a POL edge at the pin must therefore fall between {hold:.2f} ns and "
        f"{period - setup:.2f} ns after the centre of the impulse before it. If you place it at {middle:.2f} ns, "
        f"it keeps {middle - hold:.2f} ns to either end, which must cover the spread of the delay from your clock "
        "to the POL pin.")
    add("")
    add("The polarity drive itself, from the sign-off run:")
    add("")
    lines.extend(header)
    lines.extend(tables["Polarity drive"])
    add("")

    # wake-up and power-down
    add("## Wake-up and power-down")
    add("")
    add("EN high turns on the bias and the header that makes the switched rail. "
        "Keep MUTE asserted until the gain has settled, because the output follows the rising bias. "
        "EN low turns the header off and drains the switched rail while the tails still run, and only then "
        "clamps every base, bias line and emitter node to VSSA. In power-down the analog supply draws only leakage. "
        "The rows below judge EN low pulses of 0.25, 3.5, 4, 12 and 52 ns, each rising once in a gap and once "
        "0.25 ns before an impulse. EN low pulses of 4.5 to 5.5 ns, whose rise falls while the rail drains, are "
        "judged too, but their rows and some of the long pulses' rows are open (`signoff/pending`), because an EN "
        "rise during the drain stresses the macro or stops the simulator, and widths between 5.5 and 12 ns are not "
        "judged by this run. The macro has no power-down hold in this release, so a power-down is complete only "
        "if EN stays low for the drain and clamp time (drain_and_clamp_time below), and the controller keeps EN "
        "low for longer than that.")
    add("")
    add("EN, POL and MUTE reach the macro through gates on VDDD. With VDDD absent the macro rests in power-down "
        "whatever level EN has, so EN may be driven from another supply. When VDDD is lost while the macro is "
        "active it powers down on its own within the time of the vddd_loss_to_powerdown row below, and the "
        "powerup bench judges the collector-emitter and reverse base-emitter voltages over every supply ramp, with "
        "VDDA and VDDD ramped over 0.2 µs. A VDDA ramp of 10 ns with VDDD up and EN high overstresses the input "
        "converter at slow. Ramp VDDA over 0.2 µs or more, or hold EN low until VDDA is up.")
    add("")
    lines.extend(header)
    lines.extend(tables["Power, wake-up and power-down"])
    add("")
    add(f"![Wake-up envelope]({args.figures}/wakeup.png)")
    add("")

    # mute
    if tables["MUTE"]:
        add("## MUTE")
        add("")
        add("MUTE high balances the quad drive, so the output carries no signal while the bias is still settling "
            "or between bursts. The controller holds it asserted while the macro wakes, releases it in a gap after "
            "the wake count and asserts it again in the gap after the last impulse of every burst. The mute bench asserts and releases MUTE during a burst, once in a gap and once "
            "0.25 ns before an impulse, and judges every npn13G2 across both edges. The depth of the mute is the "
            "mute_depth row of the small-signal table.")
        add("")
        lines.extend(header)
        lines.extend(tables["MUTE"])
        add("")

    # controller
    add("## Controller")
    add("")
    add("The controller (biphase_ctrl, sg13g2_stdcell, 400 MHz clock) raises EN on a burst request, holds MUTE for "
        "the wake count, and latches the polarity only at a strobe-marked clock edge in the gap between impulses. "
        "When the request falls it asserts MUTE at the next marked gap and lowers EN at the gap after. "
        f"Choose the marked clock edge so that, after the delay from the clock to the POL pin, the POL edge falls "
        f"between {hold:.2f} ns and {period - setup:.2f} ns after an impulse centre (see POL setup and hold). "
        f"EN rises at a marked edge too, and once it has fallen it stays low for at least "
        f"{power_down_cycles(args.controller)} clock cycles, a count that a reset also loads, so neither a short "
        f"drop of the request nor a reset gives a short EN pulse.")
    add("")
    add("| Port | Direction | Function |")
    add("|---|---|---|")
    add("| clk, rst_n | input | clock, asynchronous reset with synchronous release |")
    add("| burst_request | input | high for the length of a burst |")
    add("| pol_data | input | polarity of the next impulse |")
    add("| strobe | input | high at exactly one rising clock edge in every impulse slot, at a fixed place in the gap |")
    add("| wake_count[3:0] | input | clock cycles from EN to the first gap in which MUTE may be released |")
    add("| en, mute, pol | output | to the macro's EN, MUTE and POL pins |")
    add("")
    add("| Figure | Value | Limit | Source |")
    add("|---|---|---|---|")
    for figure in CONTROLLER_FIGURES:
        spec = next((spec for spec in main_config["specs"] if spec["figure"] == figure), None)
        if spec is None:
            raise ToolError(f"no row has the controller figure {figure}")
        entries = values.get(spec["name"])
        value = ", ".join(fmt(number) for _, number, _ in entries) if entries else "not in this run"
        add(f"| {cell_text(spec['about'])} (`{figure}`) | {value} | {limit_text(spec)} | C |")
    add("")
    markers = density_markers(run_dir / MAIN / "spec")
    add(f"The violations figure counts every rule of the kit's KLayout deck except its global density rules "
        f"(Activ, GatPoly, Metal1 to Metal5 and the two top metals), which left {markers} markers in this run. "
        "Those rules hold for a finished chip with its fill, which a block of this size alone cannot meet, so the "
        "flow prints their count apart and the chip-level fill must meet them.")
    add("")
    if tables["Controller on transistors"]:
        add("The whole circuit with its logic runs as one bench (ctrl_burst): the flow's synthesised controller, "
            "at transistor level from the kit's standard-cell SPICE, drives EN, MUTE and POL of the transistor "
            "modulator through the kit's buffers from a 400 MHz clock, with impulses from before EN rises to after "
            "it falls.")
        add("")
        lines.extend(header)
        lines.extend(tables["Controller on transistors"])
        add("")

    # open items without a row
    open_items = read_open_items(args.pending)
    if open_items:
        add("## Open items")
        add("")
        add("These parts are not built, or their records were not run again on this tree (`signoff/pending`):")
        add("")
        for name, reason in open_items:
            add(f"- `{name}`: {cell_text(reason)}")
        add("")

    # model
    add("## Model")
    add("")
    add("The real-number SystemVerilog model (biphase_model) stands for the macro in logic testbenches and in "
        "records too long for transistors. Its parameters come from block simulations at the same corner.")
    add("")
    add("| Figure | Min | Max | Limit | Source |")
    add("|---|---|---|---|---|")
    for spec in main_config["specs"]:
        if spec["figure"].split(".", 1)[0] not in MODEL_BENCHES:
            continue
        entries = values.get(spec["name"])
        numbers = [number for _, number, _ in entries] if entries else []
        value = f"{fmt(min(numbers))} | {fmt(max(numbers))}" if numbers else "not in this run | not in this run"
        add(f"| {cell_text(spec['about'])} (`{spec['name']}`) | {value} | {limit_text(spec)} | M |")
    add("")
    if model_record.exists():
        table = first_table(read_text(model_record), model_record)
        add(f"The model's own record, `{model_record.as_posix()}`, gives:")
        add("")
        lines.extend(table)
    else:
        add("No model record is in this tree yet.")
    add("")

    # layout
    add("## Layout")
    add("")
    add("| Block | Drawn | Area (µm²) | DRC and LVS |")
    add("|---|---|---|---|")
    for cell in main_config["cells"]:
        if cell in drawn:
            report = drawn[cell]["report"]
            area = report["figures"].get(f"{cell}.area_um2")
            if area is None:
                area = gds_area(Path("build/gds") / f"{cell}.gds")
            checks = report["checks"]
            if "drc" not in checks or "lvs" not in checks:
                raise ToolError(f"the report of {cell} has no DRC or LVS check")
            add(f"| {cell} | yes | {area:,.0f} | DRC {checks['drc']['status']}, LVS {checks['lvs']['status']} |")
        else:
            add(f"| {cell} | no, simulated from its schematic with estimated wire loads | – | not run |")
    add("")
    for cell in drawn:
        picture = out.parent / f"{cell}_layout.png"
        if not picture.exists():
            raise ToolError(f"layout picture {picture} is missing")
        add(f"![{cell} layout]({cell}_layout.png)")
        add("")
    add("Each drawn block also has its own row, simulated on the block alone:")
    add("")
    add("| Block | Parameter | Conditions | Min | Max | Unit | Limit | Status | Source |")
    add("|---|---|---|---|---|---|---|---|---|")
    for name, config in drawn.items():
        for spec in config["specs"]:
            entries = config["values"].get(spec["name"])
            if not entries:
                raise ToolError(f"row {name}:{spec['name']} has no value in the run")
            numbers = [value for _, value, _ in entries]
            status = "met" if met(spec, numbers) else "missed"
            add(f"| {name} | {cell_text(spec['about'])} (`{spec['name']}`) | {conditions(entries, config['corners'])} "
                f"| {fmt(min(numbers))} | {fmt(max(numbers))} | {spec.get('unit', '')} | {limit_text(spec)} "
                f"| {status} | L |")
    add("")

    out.write_text("\n".join(lines).rstrip() + "\n")
    progress(f"wrote {out}")


if __name__ == "__main__":
    run(main)
