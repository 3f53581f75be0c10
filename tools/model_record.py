#!/usr/bin/env python3
# long pseudo-random polarity burst through the model

import argparse
import math
import os
import shlex
import subprocess
import sys

import numpy as np

from burst_figures import correlate_pulse
from waveforms import ToolError, figure, progress, read_table, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "biphase_model.sv"), os.path.join(ROOT, "model", "bench", "model_burst_tb.sv")]
BAND = (3.1e9, 10.6e9)
LINE_SPACING = 200e6
LINE_NEIGHBOURS = 20e6
SMOOTHING = 100e6
TIMEOUT = 1800


def simulate(arguments, work):
    os.makedirs(work, exist_ok=True)
    table = os.path.join(work, "burst.txt")
    plusargs = [f"+model_params={arguments.params}", f"+table={table}", f"+count={arguments.count}",
                f"+first={arguments.first:.9g}", f"+period={arguments.period:.9g}", f"+seed={arguments.seed}"]

    # compile and run
    if arguments.simulator == "icarus":
        binary = os.path.join(work, "burst.vvp")
        steps = [["iverilog", "-g2012", "-o", binary] + SOURCES, ["vvp", "-n", binary] + plusargs]
    else:
        objects = os.path.join(work, "verilator")
        steps = [["verilator", "--binary", "--timing", "-Wno-fatal", "-O2", "--top-module", "model_burst_tb",
                  "-Mdir", objects, "-o", "burst"] + SOURCES, [os.path.join(objects, "burst")] + plusargs]
    for command in steps:
        progress("run: " + " ".join(shlex.quote(word) for word in command))
        try:
            process = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ToolError(f"{command[0]} failed: {error}") from None
        text = process.stdout + process.stderr
        if process.returncode != 0 or "FATAL" in text.upper():
            raise ToolError(f"{os.path.basename(command[0])} failed: {text.strip()[-2000:]}")
    return table


def pulse_statistics(table, arguments):
    correlations = []
    sign_errors = 0
    threshold = 0.5
    for pulse in range(arguments.count):
        centre = arguments.first + pulse * arguments.period
        sign = 1 if np.interp(centre, table["time"], table["pol"]) > threshold else -1
        correlation, _ = correlate_pulse(table, centre, arguments.period, arguments.max_delay, 1e-12,
                                         f"pulse {pulse}")
        signed = sign * correlation
        value = signed[np.argmax(signed)]
        if not (value > np.max(-signed) and value > 0.5):
            sign_errors += 1
        correlations.append(value)
        if pulse % 100 == 0 or pulse == arguments.count - 1:
            progress(f"pulse {pulse:4d} sign {sign:+d} corr {value:.4f}")
    return np.array(correlations), sign_errors


def spectrum(time, values):
    step = np.median(np.diff(time))
    if np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise ToolError("the record is not evenly sampled")
    power = np.abs(np.fft.rfft(values)) ** 2
    frequency = np.fft.rfftfreq(len(values), step)
    return frequency, power


def spectrum_figures(frequency, power):
    # smoothed density, its peak and -10 dB edges
    resolution = frequency[1]
    width = max(1, int(round(SMOOTHING / resolution)))
    smooth = np.convolve(power, np.ones(width) / width, mode="same")
    inside = (frequency > 0.5e9) & (frequency < 20e9)
    peak = np.argmax(np.where(inside, smooth, 0))
    level = smooth[peak] / 10
    low = peak
    while low > 0 and smooth[low] > level:
        low -= 1
    high = peak
    while high < len(smooth) - 1 and smooth[high] > level:
        high += 1
    if low == 0 or high == len(smooth) - 1:
        raise ToolError("the spectrum does not fall 10 dB below its peak on both sides")
    in_band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    share = np.sum(power[in_band]) / np.sum(power[frequency > 0])

    # largest line at the repetition rate's harmonics, over its neighbourhood
    span = int(round(LINE_NEIGHBOURS / resolution))
    if span < 5:
        raise ToolError(f"the record is too short to tell lines {LINE_SPACING / 1e6:g} MHz apart from their neighbours")
    lines = []
    for harmonic in range(int(math.ceil(BAND[0] / LINE_SPACING)), int(BAND[1] / LINE_SPACING) + 1):
        index = int(round(harmonic * LINE_SPACING / resolution))
        neighbours = np.concatenate([power[index - span:index - 1], power[index + 2:index + span + 1]])
        lines.append(10 * math.log10(np.max(power[index - 1:index + 2]) / np.mean(neighbours)))
    return {"peak_ghz": frequency[peak] / 1e9, "low_ghz": frequency[low] / 1e9, "high_ghz": frequency[high] / 1e9,
            "band_share": share, "line_db": max(lines), "smooth": smooth}


def plot(path, frequency, input_smooth, output_smooth):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    shown = (frequency > 0) & (frequency <= 16e9)
    figure_handle, axes = pyplot.subplots(figsize=(7, 4), dpi=120)
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", label="3.1 to 10.6 GHz")
    axes.plot(frequency[shown] / 1e9, 10 * np.log10(output_smooth[shown] / np.max(output_smooth[shown])),
              label="model output (OUTP - OUTN)")
    axes.plot(frequency[shown] / 1e9, 10 * np.log10(input_smooth[shown] / np.max(input_smooth[shown])), "--",
              label="source EMF, correctly signed")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power density (dB re its peak)")
    axes.set_ylim(-40, 3)
    axes.set_xlim(0, 16)
    axes.grid(True, color="0.8")
    axes.legend(loc="lower center")
    axes.set_title("Model output spectrum, 1,000 impulses with pseudo-random polarity")
    figure_handle.tight_layout()
    figure_handle.savefig(path)
    pyplot.close(figure_handle)


def write_record(path, arguments, command, correlations, sign_errors, figures, input_figures):
    rows = [
        ("Impulses", f"{arguments.count}"),
        ("Sign errors", f"{sign_errors}"),
        ("Lowest pulse correlation", f"{np.min(correlations):.4f}"),
        ("Mean pulse correlation", f"{np.mean(correlations):.4f}"),
        ("Spectrum peak", f"{figures['peak_ghz']:.2f} GHz (source {input_figures['peak_ghz']:.2f} GHz)"),
        ("-10 dB band", f"{figures['low_ghz']:.2f} to {figures['high_ghz']:.2f} GHz "
                        f"(source {input_figures['low_ghz']:.2f} to {input_figures['high_ghz']:.2f} GHz)"),
        ("Energy inside 3.1 to 10.6 GHz", f"{100 * figures['band_share']:.1f} %"),
        ("Largest line at a multiple of 200 MHz, over its neighbours", f"{figures['line_db']:.1f} dB"),
    ]
    lines = [
        "# Model record: pseudo-random polarity burst",
        "",
        f"This record was made by `{command}`. It drives the real-number model with {arguments.count} Gaussian "
        f"monocycles (sigma 24.5 ps, 6.5 GHz centre, 200 mV peak EMF, {arguments.period * 1e9:g} ns apart, the first "
        f"at {arguments.first * 1e9:g} ns) with EN high from the start and MUTE low. The polarity of each impulse is "
        f"the next bit of a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed {arguments.seed}), and POL changes half a "
        f"period before its impulse, in the gap. The parameters are read from "
        f"`{os.path.relpath(arguments.params, ROOT)}`, whose first line says how they were made.",
        "",
        "Each output pulse is correlated with its correctly signed source pulse over one period centred on it, after "
        "the best delay, as the burst bench does on transistors. A sign error is a pulse whose best correlation with "
        "the wrong sign is the larger one, or whose correlation is below 0.5. The spectrum is that of the whole "
        "differential output, smoothed over 100 MHz, beside that of the correctly signed source.",
        "",
        "| Figure | Value |",
        "|---|---|",
    ]
    lines += [f"| {name} | {value} |" for name, value in rows]
    lines += ["", "![Output spectrum](model_spectrum.png)", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="pulse statistics and spectrum of a long burst through the model")
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--count", type=int, default=1000, help="impulses")
    parser.add_argument("--first", type=float, default=10e-9, help="centre of the first impulse, s")
    parser.add_argument("--period", type=float, default=5e-9, help="impulse spacing, s")
    parser.add_argument("--seed", type=int, default=0xACE1, help="LFSR seed, 1 to 65535")
    parser.add_argument("--max-delay", type=float, default=0.5e-9, help="largest output delay searched, s")
    parser.add_argument("--simulator", choices=["verilator", "icarus"], default="verilator")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "model_record"), help="work folder")
    parser.add_argument("--record", help="Markdown record to write")
    parser.add_argument("--plot", help="PNG spectrum to write")
    parser.add_argument("--made-by", help="command named in the record (default: this command line)")
    arguments = parser.parse_args()
    if arguments.count < 1 or arguments.period <= 0 or not 0 < arguments.seed < 65536:
        raise ToolError("--count must be at least 1, --period positive, --seed between 1 and 65535")
    if not os.path.isfile(arguments.params):
        raise ToolError(f"cannot read {arguments.params}")
    arguments.params = os.path.abspath(arguments.params)

    # model run
    table = read_table(simulate(arguments, arguments.work), ["time", "vs", "outd", "pol"])
    if table["time"][-1] < arguments.first + (arguments.count - 0.5) * arguments.period + arguments.max_delay:
        raise ToolError("the model's record ends before the last pulse window")

    # pulses and spectrum
    correlations, sign_errors = pulse_statistics(table, arguments)
    frequency, output_power = spectrum(table["time"], table["outd"])
    # POL changes at the start of each pulse window, so it signs the source sample by sample
    _, input_power = spectrum(table["time"], table["vs"] * (2 * table["pol"] - 1))
    figures = spectrum_figures(frequency, output_power)
    input_figures = spectrum_figures(frequency, input_power)

    figure("sign_errors", sign_errors, "{:d}")
    figure("corr_min", float(np.min(correlations)), "{:.4f}")
    figure("corr_mean", float(np.mean(correlations)), "{:.4f}")
    figure("spectrum_peak_ghz", figures["peak_ghz"], "{:.3f}")
    figure("spectrum_low_ghz", figures["low_ghz"], "{:.3f}")
    figure("spectrum_high_ghz", figures["high_ghz"], "{:.3f}")
    figure("line_db", figures["line_db"], "{:.2f}")

    # documents
    command = arguments.made_by or "python3 " + " ".join(
        shlex.quote(word) for word in [os.path.relpath(sys.argv[0], ROOT)] + sys.argv[1:])
    if arguments.record:
        write_record(arguments.record, arguments, command, correlations, sign_errors, figures, input_figures)
        progress(f"wrote {arguments.record}")
    if arguments.plot:
        plot(arguments.plot, frequency, input_figures["smooth"], figures["smooth"])
        progress(f"wrote {arguments.plot}")


if __name__ == "__main__":
    run(main)
