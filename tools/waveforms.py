# waveform tables and rawfiles

import math
import os
import sys

import numpy as np


class ToolError(Exception):
    pass


def run(main):
    name = os.path.splitext(os.path.basename(sys.argv[0]))[0]
    try:
        main()
    except ToolError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value, form="{:.6g}"):
    if not math.isfinite(value):
        raise ToolError(f"{name} is not a finite number")
    print(f"{name} = {form.format(value)}", flush=True)


def join_negative(argv, options):
    # argparse takes a value like "-25:5:1" for an option, so glue it to its flag
    joined = []
    index = 0
    while index < len(argv):
        if argv[index] in options and index + 1 < len(argv):
            joined.append(f"{argv[index]}={argv[index + 1]}")
            index += 2
        else:
            joined.append(argv[index])
            index += 1
    return joined


def band_mask(frequency, low, high):
    """Points of an ascending frequency scale inside LOW to HIGH Hz; the scale must cover the band with 10 points."""
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ToolError(f"band {low:.4g} to {high:.4g} Hz is outside the data ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if band.sum() < 10:
        raise ToolError(f"only {band.sum()} points in the band, at least 10 are needed")
    progress(f"{len(frequency)} frequencies, {band.sum()} in the band")
    return band


def parse_span(text, what):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise ToolError(f"{what} must be START:STOP, got '{text}'") from None
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise ToolError(f"{what} '{text}' is not a rising span")
    return start, stop


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ToolError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ToolError(f"{path} is not a text file") from None


def drop_repeats(scale, what):
    # keep the last sample of a repeated time point
    steps = np.diff(scale)
    if np.any(steps < 0):
        raise ToolError(f"{what} is not increasing")
    keep = np.append(steps > 0, True)
    if keep.sum() < 2:
        raise ToolError(f"{what} has fewer than two distinct points")
    return keep


def read_table(path, columns):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise ToolError(f"{path} is empty")
    header = [name.lower() for name in lines[0].split()]

    # parse rows
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError:
        raise ToolError(f"{path} has a non-numeric row") from None
    if len(rows) < 2:
        raise ToolError(f"{path} has fewer than two rows")
    if any(len(row) != len(header) for row in rows):
        raise ToolError(f"{path} has rows that do not match its {len(header)} header columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ToolError(f"{path} contains NaN or infinite values")

    # pick columns
    table = {}
    for name in columns:
        found = [index for index, word in enumerate(header) if word == name.lower()]
        if not found:
            raise ToolError(f"{path} has no column '{name}' (columns: {' '.join(header)})")
        values = data[:, found[0]]
        if any(not np.array_equal(values, data[:, index]) for index in found[1:]):
            raise ToolError(f"{path} has differing columns named '{name}'")
        table[name] = values
    keep = drop_repeats(table[columns[0]], f"{path}: column '{columns[0]}'")
    return {name: values[keep] for name, values in table.items()}


class RawFile:
    def __init__(self, path):
        self.path = path
        text = read_text(path)
        start = text.find("\nValues:")
        if not text.startswith("Title:") or start < 0:
            raise ToolError(f"{path} is not an ngspice ASCII rawfile")
        lines = text[:start].splitlines()

        # header up to the variable list
        fields = {}
        index = 0
        while index < len(lines) and lines[index].strip().lower() != "variables:":
            key, _, value = lines[index].partition(":")
            fields[key.strip().lower()] = value.strip()
            index += 1
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError):
            raise ToolError(f"{path} has no variable or point count") from None
        if "real" not in fields.get("flags", "").lower().split():
            raise ToolError(f"{path} is not a real (transient) rawfile")

        # variable names
        names = []
        for line in lines[index + 1:]:
            words = line.split()
            if len(words) < 2 or words[0] != str(len(names)):
                raise ToolError(f"{path} has a garbled variable list")
            names.append(words[1].lower())
        if len(names) != count or count < 2:
            raise ToolError(f"{path} lists {len(names)} variables, its header says {count}")

        # values, up to a following plot
        body = text[start + len("\nValues:"):]
        following = body.find("\nTitle:")
        if following >= 0:
            body = body[:following]
        words = body.split()
        if len(words) != points * (count + 1):
            raise ToolError(f"{path} is truncated or garbled: {len(words)} numbers, expected {points * (count + 1)}")
        try:
            values = np.array(words, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise ToolError(f"{path} has a non-numeric value") from None
        if not np.array_equal(values[:, 0], np.arange(points)):
            raise ToolError(f"{path} has garbled point numbers")
        if not np.all(np.isfinite(values)):
            raise ToolError(f"{path} contains NaN or infinite values")
        if names[0] != "time":
            raise ToolError(f"{path} has no time scale")
        keep = drop_repeats(values[:, 1], f"{path}: time")
        self.vectors = dict(zip(names, values[keep, 1:].T))

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise ToolError(f"{self.path} has no vector '{name}'") from None


def crossings(time, values, threshold):
    # rising and falling times through threshold, interpolated
    above = values >= threshold
    times = {}
    for name, edges in (("rising", ~above[:-1] & above[1:]), ("falling", above[:-1] & ~above[1:])):
        index = np.nonzero(edges)[0]
        times[name] = time[index] + (threshold - values[index]) * (time[index + 1] - time[index]) / (
            values[index + 1] - values[index])
    return times["rising"], times["falling"]


def resample(time, values, grid, what):
    if grid[0] < time[0] - 1e-15 or grid[-1] > time[-1] + 1e-15:
        raise ToolError(
            f"{what}: window {grid[0]:.4g} to {grid[-1]:.4g} s is outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(grid, time, values)


def tone_step(freq, step=1e-12):
    # a whole number of samples in each period keeps the DFT bin exact
    per_period = math.ceil(1 / (freq * step))
    return 1 / (freq * per_period), per_period


def tone_phasor(time, values, freq, start, periods, what):
    step, per_period = tone_step(freq)
    grid = start + step * np.arange(periods * per_period)
    samples = resample(time, values, grid, what)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * freq * grid))
