#!/usr/bin/env python3
# S-parameter figures

import argparse

import numpy as np

from waveforms import ToolError, band_mask, figure, parse_span, progress, read_table, run

COLUMNS = ["frequency"] + [f"{name}_{part}" for name in ("s11", "s21", "s12", "s22") for part in ("re", "im")]


def read_state(path):
    table = read_table(path, COLUMNS)
    state = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in ("s11", "s21", "s12", "s22")}
    state["frequency"] = table["frequency"]
    return state


def decibels(values, what):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise ToolError(f"{what} is zero at some frequency")
    return 20 * np.log10(magnitude)


def stability_mu(state):
    s11, s21, s12, s22 = (state[name] for name in ("s11", "s21", "s12", "s22"))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def group_delay(state):
    omega = 2 * np.pi * state["frequency"]
    phase = np.unwrap(np.angle(state["s21"]))
    return -np.gradient(phase, omega)


def main():
    parser = argparse.ArgumentParser(description="Sds21, phase step, S11, mu and group delay of both polarity states")
    parser.add_argument("--on", required=True, help="wrdata table at POL=1")
    parser.add_argument("--off", required=True, help="wrdata table at POL=0")
    parser.add_argument("--band", default="3.1e9:10.6e9", help="band in Hz, LOW:HIGH")
    args = parser.parse_args()
    low, high = parse_span(args.band, "--band")

    # read and align both states
    on = read_state(args.on)
    off = read_state(args.off)
    frequency = on["frequency"]
    if len(frequency) != len(off["frequency"]) or not np.allclose(frequency, off["frequency"], rtol=1e-9, atol=0):
        raise ToolError(f"{args.on} and {args.off} have different frequencies")
    band = band_mask(frequency, low, high)

    # transmission
    sds21 = np.concatenate([decibels(state["s21"][band], "s21") for state in (on, off)])
    figure("sds21_min_db", sds21.min())
    figure("sds21_max_db", sds21.max())

    # phase step
    step = np.degrees(np.angle(on["s21"][band] / off["s21"][band]))
    error = (step - 180 + 180) % 360 - 180
    worst = np.argmax(np.abs(error))
    progress(f"worst phase step {step[worst]:.3f} deg at {frequency[band][worst]:.4g} Hz")
    figure("phase_error_deg", abs(error[worst]))

    # reflection
    s11 = np.concatenate([decibels(state["s11"][band], "s11") for state in (on, off)])
    figure("s11_max_db", s11.max())

    # stability over every frequency
    for label, state in (("on", on), ("off", off)):
        mu = stability_mu(state)
        progress(f"{label}: mu lowest {mu.min():.4g} at {frequency[np.argmin(mu)]:.4g} Hz")
    figure("mu_min", min(stability_mu(on).min(), stability_mu(off).min()))

    # group delay ripple
    spreads = [np.ptp(group_delay(state)[band]) * 1e12 for state in (on, off)]
    progress(f"group delay peak-to-peak: on {spreads[0]:.3f} ps, off {spreads[1]:.3f} ps")
    figure("gd_var_ps", max(spreads))


if __name__ == "__main__":
    run(main)
