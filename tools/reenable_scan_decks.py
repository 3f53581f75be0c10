#!/usr/bin/env python3
# decks and configuration of the enable-pulse width scan

import argparse
import math
from pathlib import Path

from waveforms import ToolError, progress, run

FIRST = 5.0
PERIOD = 5.0
GAP = PERIOD / 2
NEAR = -0.25
START = 20.0
AFTER = 17.5
EDGE = 0.05

DECK = """* enable pulse scan, deck {index} of {count}
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

{listing}
Ven en_in 0 pwl({points})

* polarity changes 2.5 ns after each impulse
Vpol pol_in 0 pulse({{vddd}} 0 7.5n 50p 50p 4.95n 10n)
Vmute mute_in 0 0
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vddd logic_driver

* Gaussian monocycles from 5 ns, 5 ns apart, 200 mV peak EMF
.param sigma=24.5p first=5n period=5n
Bvs vs vssa v = (time > first-period/2) ?
+ 0.2*((time-first-period*floor((time-first)/period+0.5))/sigma)*exp(0.5-((time-first-period*floor((time-first)/period+0.5))/sigma)^2/2) : 0
Rs vs rfin 50
Xpad1 rfin vssa pad

* 100 ohm differential load
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.save v(vs) v(vssa) v(outp) v(outn) v(pol) v(en)
.control
set filetype=ascii
tran 2p {end}n 0 10p
write {name}.raw
.endc
.end
"""

BENCH = """[[bench]]
name = "{name}"
deck = "{deck}"
post = "python3 tools/reenable_scan_figures.py --raw $SIGNOFF_DIR/{name}.raw --probes benches/include/npn_probes.json"
minutes = 20
"""

HEADER = """# enable pulse width scan, run by make reenable-scan and kept out of CI
include = "signoff/biphase.toml"

"""


def plan(pulses):
    # each rise on the impulse grid, each fall at least AFTER after the previous rise
    points = ["0 {vddd}"]
    rows = []
    earliest = START
    for width, placement in pulses:
        offset = GAP if placement == "gap" else NEAR
        k = math.ceil((earliest + width - FIRST - offset) / PERIOD)
        rise = FIRST + PERIOD * k + offset
        fall = rise - width
        points.append(f"{fall:g}n {{vddd}} {fall + EDGE:g}n 0 {rise:g}n 0 {rise + EDGE:g}n {{vddd}}")
        rows.append((width, placement, fall))
        earliest = rise + AFTER
    return points, rows, math.ceil(earliest)


def main():
    parser = argparse.ArgumentParser(description="write the decks and the configuration of the enable pulse scan")
    parser.add_argument("--step", type=float, default=0.25, help="width step and smallest width, ns")
    parser.add_argument("--widest", type=float, default=16.0, help="largest width, ns")
    parser.add_argument("--per-deck", type=int, default=4, help="widths in each deck, each in both placements")
    parser.add_argument("--decks", required=True, help="folder of the decks")
    parser.add_argument("--config", required=True, help="configuration to write")
    args = parser.parse_args()
    if args.step <= 0 or args.widest < args.step or args.per_deck < 1:
        raise ToolError("--step must be positive, --widest at least --step and --per-deck at least 1")

    # widths in steps, each deck a run of neighbouring widths
    widths = [round(args.step * n, 6) for n in range(1, int(round(args.widest / args.step)) + 1)]
    groups = [widths[n:n + args.per_deck] for n in range(0, len(widths), args.per_deck)]
    folder = Path(args.decks)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("reenable_scan_*.sp"):
        old.unlink()

    # one deck and one bench for each group
    benches = []
    for index, group in enumerate(groups, 1):
        name = f"reenable_scan_{index:02d}"
        pulses = [(width, placement) for width in group for placement in ("gap", "near")]
        points, rows, end = plan(pulses)
        place = {"gap": "rising in the gap", "near": "rising 0.25 ns before an impulse"}
        listing = "* enable low\n" + "\n".join(f"* {width:g} ns from {fall:g} ns, {place[placement]}"
                                            for width, placement, fall in rows)
        deck = folder / f"{name}.sp"
        deck.write_text(DECK.format(index=index, count=len(groups), listing=listing,
                                    points="\n+ ".join(points), end=end, name=name))
        benches.append(BENCH.format(name=name, deck=deck.as_posix()))
        progress(f"{deck}: {len(pulses)} pulses of {group[0]:g} to {group[-1]:g} ns, {end} ns")
    Path(args.config).write_text(HEADER + "\n".join(benches))
    progress(f"{args.config}: {len(benches)} benches")


if __name__ == "__main__":
    run(main)
