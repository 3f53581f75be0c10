#!/usr/bin/env python3
# model parameters from block simulations, and the model against the transistors

import argparse
import math
import os
import re
import subprocess
import time

import numpy as np

import model_fit
from waveforms import ToolError, figure, progress, read_table, run, tone_phasor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = ["converter", "core_buffer", "envelope", "modulator_ac"]
FIT_BAND = (3e9, 20e9)
AGREEMENT_FREQUENCY = 6e9
TONE_AMPLITUDE = 0.01
EN_THRESHOLD = 0.6
SETTLE = 5e-9
STEP_WINDOW = 2e-9
SPICE_TIMEOUT = 600
MODEL_TIMEOUT = 300
SPICE_FAILURES = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|simulation interrupted"
                            r"|no simulations run|op failed", re.IGNORECASE | re.MULTILINE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ToolError(f"{name} is not set; run this bench through signoff")
    return value


def corner_settings():
    settings = {name: environment(f"SIGNOFF_{name.upper()}") for name in ("dir", "header", "netlist", "corner")}
    for name in ("vdd", "vddd", "temp"):
        try:
            settings[name] = float(environment(f"SIGNOFF_{name.upper()}"))
        except ValueError:
            raise ToolError(f"SIGNOFF_{name.upper()} is not a number") from None
    return settings


def check_header(path, settings):
    # the header must carry the corner's temperature and supplies, which every deck takes from it
    try:
        text = open(path).read()
    except OSError as error:
        raise ToolError(f"cannot read {path}: {error.strerror}") from None
    expected = (("temperature", r"^\.temp\s+(\S+)", settings["temp"]),
                ("vdd", r"^\.param\s+vdd\s*=\s*(\S+)", settings["vdd"]),
                ("vddd", r"^\.param\s+vddd\s*=\s*(\S+)", settings["vddd"]))
    for label, pattern, value in expected:
        found = re.findall(pattern, text, re.IGNORECASE | re.MULTILINE)
        if len(found) != 1 or not math.isclose(float(found[0]), value, rel_tol=1e-9, abs_tol=1e-12):
            raise ToolError(f"{path} does not set {label} to {value} once")


def write_deck(name, settings):
    template = os.path.join(ROOT, "benches", "model", f"{name}.sp")
    try:
        text = open(template).read()
    except OSError as error:
        raise ToolError(f"cannot read {template}: {error.strerror}") from None
    stdcells = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                            "sg13g2_stdcell.spice")
    for marker, value in (("@HEADER@", settings["header"]), ("@NETLIST@", settings["netlist"]),
                          ("@STDCELLS@", stdcells), ("@ROOT@", ROOT)):
        text = text.replace(marker, value)
    if "@" in text.split(".control")[0]:
        raise ToolError(f"{template} has a marker that the bench does not fill")
    path = os.path.join(settings["dir"], f"model_{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def simulate(name, settings):
    deck = write_deck(name, settings)
    log = os.path.join(settings["dir"], f"model_{name}.log")
    progress(f"ngspice {os.path.basename(deck)}")
    start = time.monotonic()
    try:
        with open(log, "w") as handle:
            process = subprocess.run(["ngspice", "-b", deck], cwd=settings["dir"], stdout=handle,
                                     stderr=subprocess.STDOUT, timeout=SPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ToolError(f"{name}: ngspice took longer than {SPICE_TIMEOUT} s") from None
    except OSError as error:
        raise ToolError(f"cannot run ngspice: {error.strerror}") from None
    text = open(log).read()
    failure = SPICE_FAILURES.search(text)
    if process.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {process.returncode}"
        raise ToolError(f"{name}: ngspice failed ({reason}), see {log}")

    # the corner's temperature and supply, as the simulator saw them
    temperatures = set(re.findall(r"Doing analysis at TEMP = (\S+)", text))
    supplies = re.findall(r"^deck_vdd = (\S+)", text, re.MULTILINE)
    if len(temperatures) != 1 or not math.isclose(float(temperatures.pop()), settings["temp"], abs_tol=1e-6):
        raise ToolError(f"{name}: the log does not show one analysis at {settings['temp']} C")
    if len(supplies) != 1 or not math.isclose(float(supplies[0]), settings["vdd"], rel_tol=1e-9):
        raise ToolError(f"{name}: the deck's VDDA is not {settings['vdd']} V")
    progress(f"ngspice {os.path.basename(deck)} done in {time.monotonic() - start:.1f} s")


def fit_parameters(folder):
    parameters = {}

    # signal path, each block loaded by its neighbour
    frequency, response = model_fit.read_response(os.path.join(folder, "converter.txt"), "response_re",
                                                  "response_im", FIT_BAND)
    converter = model_fit.fit_section(frequency, response, False, "converter")
    frequency, response = model_fit.read_response(os.path.join(folder, "core_buffer.txt"), "core_re", "core_im",
                                                  FIT_BAND)
    core = model_fit.fit_section(frequency, response, True, "core")
    frequency, response = model_fit.read_response(os.path.join(folder, "core_buffer.txt"), "buffer_re",
                                                  "buffer_im", FIT_BAND)
    buffer = model_fit.fit_section(frequency, response, False, "buffer")
    for name, fitted in (("converter", converter), ("core", core), ("buffer", buffer)):
        progress(f"{name}: gain {fitted['gain']:.4f}, pole {fitted['pole'] / 1e9:.2f} GHz"
                 + (f", zero {fitted['zero'] / 1e9:.2f} GHz" if "zero" in fitted else "")
                 + f", delay {fitted['delay'] * 1e12:.2f} ps, fit within {fitted['rms_db']:.3f} dB"
                 f" and {fitted['rms_degrees']:.2f} deg rms")
        for key in ("gain", "zero", "pole", "delay"):
            if key in fitted:
                parameters[f"{name}_{key}"] = fitted[key]

    # threshold switch and quad, then the envelopes
    parameters.update(model_fit.switching_step(os.path.join(folder, "switching.txt"), EN_THRESHOLD, STEP_WINDOW))
    envelope = model_fit.wake_and_powerdown(os.path.join(folder, "envelope.txt"), AGREEMENT_FREQUENCY,
                                            EN_THRESHOLD, SETTLE)
    for key in ("wake_delay", "wake_time_constant", "powerdown_delay", "powerdown_time_constant"):
        parameters[key] = envelope[key]
    progress(f"switch: delay {parameters['switch_delay'] * 1e12:.1f} ps, step {parameters['switch_height'] * 1e3:.3f} mV,"
             f" {parameters['switch_time_constant'] * 1e12:.1f} ps")
    progress(f"wake-up: delay {parameters['wake_delay'] * 1e9:.3f} ns, {parameters['wake_time_constant'] * 1e9:.3f} ns;"
             f" power-down: delay {parameters['powerdown_delay'] * 1e9:.3f} ns,"
             f" {parameters['powerdown_time_constant'] * 1e9:.3f} ns")
    return parameters


def write_parameters(path, parameters, first_line):
    with open(path, "w") as handle:
        handle.write(first_line + "\n")
        for name in ("converter_gain", "converter_pole", "converter_delay", "core_gain", "core_zero", "core_pole",
                     "core_delay", "buffer_gain", "buffer_pole", "buffer_delay", "switch_delay", "switch_height",
                     "switch_time_constant", "wake_delay", "wake_time_constant", "powerdown_delay",
                     "powerdown_time_constant"):
            handle.write(f"{name} {parameters[name]:.6e}\n")


def compile_model(folder):
    binary = os.path.join(folder, "model_tone.vvp")
    sources = [os.path.join(ROOT, "model", "biphase_model.sv"), os.path.join(ROOT, "model", "bench", "model_tone_tb.sv")]
    command = ["iverilog", "-g2012", "-o", binary] + sources
    try:
        process = subprocess.run(command, capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ToolError(f"cannot compile the model: {error}") from None
    if process.returncode != 0:
        raise ToolError(f"iverilog failed: {process.stderr.strip()}")
    return binary


def run_model(binary, parameters_path, table, settings):
    arguments = [f"+model_params={parameters_path}", f"+table={table}"]
    arguments += [f"+{name}={value:.9g}" for name, value in settings.items()]
    try:
        process = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True,
                                 timeout=MODEL_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ToolError(f"cannot run the model: {error}") from None
    if process.returncode != 0 or "FATAL" in process.stdout + process.stderr:
        raise ToolError(f"the model stopped: {(process.stdout + process.stderr).strip()}")
    return read_table(table, ["time", "vs", "outd", "en", "pol"])


def model_figures(folder, parameters_path):
    binary = compile_model(folder)

    # gain at 6 GHz, enabled from the start
    progress("model: 6 GHz tone")
    tone = run_model(binary, parameters_path, os.path.join(folder, "model_tone.txt"),
                     {"frequency": AGREEMENT_FREQUENCY, "amplitude": TONE_AMPLITUDE, "stop": 30e-9, "en_rise": 0})
    source = tone_phasor(tone["time"], tone["vs"], AGREEMENT_FREQUENCY, 20e-9, 60, "model source")
    output = tone_phasor(tone["time"], tone["outd"], AGREEMENT_FREQUENCY, 20e-9, 60, "model output")
    sds21 = math.sqrt(2) * abs(output) / abs(source)
    if sds21 <= 0:
        raise ToolError("the model passes no tone")

    # wake-up from EN at 5 ns, timed as the wakeup bench times the transistors
    progress("model: wake-up")
    run_model(binary, parameters_path, os.path.join(folder, "model_wake.txt"),
              {"frequency": AGREEMENT_FREQUENCY, "amplitude": TONE_AMPLITUDE, "stop": 40e-9, "en_rise": 5e-9})
    wake = subprocess.run(["python3", os.path.join(ROOT, "tools", "wake_figures.py"), "--table",
                           os.path.join(folder, "model_wake.txt"), "--freq", str(AGREEMENT_FREQUENCY),
                           "--en-threshold", "0.5"], capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    found = re.findall(r"^wake_ns = (\S+)$", wake.stdout, re.MULTILINE)
    if wake.returncode != 0 or len(found) != 1:
        raise ToolError(f"wake_figures failed on the model's run: {wake.stderr.strip()}")

    # POL edge with no input, once the envelope has settled
    progress("model: POL edge")
    step = run_model(binary, parameters_path, os.path.join(folder, "model_step.txt"),
                     {"frequency": AGREEMENT_FREQUENCY, "amplitude": 0, "stop": 25e-9, "en_rise": 0,
                      "pol_rise": 20e-9})
    after = step["time"] >= 20e-9
    step_mv = 1e3 * np.max(np.abs(step["outd"][after]))
    return {"gain_db": 20 * math.log10(sds21), "wake_ns": float(found[0]), "switch_step_mv": step_mv}


def transistor_sds21(folder):
    table = read_table(os.path.join(folder, "modulator_ac.txt"), ["frequency", "sds21_re", "sds21_im"])
    index = np.argmin(np.abs(table["frequency"] - AGREEMENT_FREQUENCY))
    if abs(table["frequency"][index] - AGREEMENT_FREQUENCY) > 1e6:
        raise ToolError("modulator_ac.txt has no point at 6 GHz")
    return 20 * math.log10(abs(table["sds21_re"][index] + 1j * table["sds21_im"][index]))


def main():
    parser = argparse.ArgumentParser(description="fit the model to block simulations and compare it at 6 GHz")
    parser.parse_args()
    settings = corner_settings()
    folder = settings["dir"]
    progress(f"corner {settings['corner']}: {settings['vdd']} V, {settings['vddd']} V logic, {settings['temp']} C")
    check_header(settings["header"], settings)

    for name in DECKS:
        simulate(name, settings)
    parameters = fit_parameters(folder)
    parameters_path = os.path.join(folder, "model_params.txt")
    write_parameters(parameters_path, parameters,
                     f"# generated by tools/model_bench.py from block simulations at corner {settings['corner']},"
                     f" {settings['vdd']} V, {settings['temp']} C")

    model = model_figures(folder, parameters_path)
    transistors = transistor_sds21(folder)
    progress(f"Sds21 at 6 GHz: model {model['gain_db']:.3f} dB, transistors {transistors:.3f} dB")
    figure("sds21_error_db", abs(model["gain_db"] - transistors), "{:.4f}")
    figure("transistor_sds21_db", transistors, "{:.4f}")
    figure("model_gain_db", model["gain_db"], "{:.4f}")
    figure("model_wake_ns", model["wake_ns"], "{:.4f}")
    figure("model_switch_step_mv", model["switch_step_mv"], "{:.4f}")


if __name__ == "__main__":
    run(main)
