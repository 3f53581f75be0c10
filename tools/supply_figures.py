#!/usr/bin/env python3
# supply rejection figures

import argparse

import numpy as np

from waveforms import ToolError, band_mask, figure, parse_span, progress, read_table, run

STATES = ("on", "off")
COLUMNS = ["frequency"] + [f"{state}_{part}" for state in STATES for part in ("re", "im")]


def rejection_db(table, state):
    output = table[f"{state}_re"] + 1j * table[f"{state}_im"]
    magnitude = np.abs(output)
    if np.any(magnitude == 0):
        raise ToolError(f"the {state} state has no output at some frequency, so the table cannot be a ripple run")
    return -20 * np.log10(magnitude)


def main():
    parser = argparse.ArgumentParser(description="lowest rejection of VDDA ripple at the differential output")
    parser.add_argument("--table", required=True, help="wrdata table of the differential output per volt of ripple")
    parser.add_argument("--band", default="1e6:10.6e9", help="band in Hz, LOW:HIGH")
    args = parser.parse_args()
    low, high = parse_span(args.band, "--band")

    # read the table and check that it covers the band
    table = read_table(args.table, COLUMNS)
    frequency = table["frequency"]
    band = band_mask(frequency, low, high)

    # lowest rejection of each state, then of both
    worst = []
    for state in STATES:
        rejection = rejection_db(table, state)[band]
        index = np.argmin(rejection)
        progress(f"{state}: lowest rejection {rejection[index]:.3f} dB at {frequency[band][index]:.4g} Hz")
        worst.append(rejection[index])
    figure("psrr_min_db", min(worst))


if __name__ == "__main__":
    run(main)
