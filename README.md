# jar-biphase-macro

jar-biphase-macro is a BPSK modulator hard macro for impulse-radio UWB transmitters on IHP SG13G2. A double-balanced npn13G2 Gilbert cell passes each impulse from RFIN to the differential output either as it came or inverted, across 3.1 to 10.6 GHz. The polarity bit is applied in the gap between impulses, MUTE balances the quad drive so that nothing reaches the antenna driver while the bias settles, and EN powers the macro down between bursts with a defined wake-up time.

This is release 0.2. Every analog block is a hand-written transistor-level subcircuit, and gilbert_core and threshold_switch are drawn, so every bench of the whole modulator simulates their extracted netlists beside the schematics of the other three blocks. The model, the controller and the datasheet are not built yet (see [Open items](#open-items)).

![Burst at tt](doc/burst_tt.png)

## Block diagram

```
 VDDA ─bond─┬─ decap 50 pF
            └─ header (sg13_hv_pmos) ── VDDA_SW ── every collector load and bias divider
 RFIN ─pad─ Cin ─▶ input_converter ─Cc─▶ gilbert_core ─▶ output_buffer ─▶ OUTP/OUTN ─pad─ 100 Ω diff
                   (CB T9 + CE T10)       lower pair + quad  (followers + tails)
                                               ▲ QP/QN
 POL, MUTE (1.2 V) ──────────────────▶ threshold_switch
 EN (1.2 V), IREF ───────────────────▶ bias_mirror ──▶ vbias, header gate, rail drain, pd clamps
```

| Block | File | Job |
|---|---|---|
| input_converter | `cells/input_converter.spice` | Splits the 50 Ω single-ended input into a differential current with a common-base (T9) and a cascoded common-emitter (T10) branch, 4.4 and 3.9 mA at tt, into 38.5 Ω rppd loads |
| gilbert_core | `cells/gilbert_core.spice` | Degenerated lower pair with split tails (2.9 mA each) and the switching quad on 97 Ω loads, each quad device in two halves with 60 Ω emitter resistors (drawn) |
| threshold_switch | `cells/threshold_switch.spice` | Shifts POL onto the switched rail, turns it into a quad drive of about 0.4 V (0.85 mA into 460 Ω), and balances the drive when MUTE is asserted (drawn) |
| output_buffer | `cells/output_buffer.spice` | Six-emitter followers with 3.6 mA tails into the 100 Ω differential load |
| bias_mirror | `cells/bias_mirror.spice` | Mirrors IREF to every tail, drives the header, drains the switched rail when EN falls and asserts the power-down clamps only once the rail is drained |
| biphase_modulator | `cells/biphase_modulator.spice` | The five blocks, decoupling and the estimated wire loads between blocks |

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | Single-ended impulse input, 50 Ω, AC-coupled inside the macro |
| OUTP, OUTN | output | Differential output into 100 Ω, DC level 1.01 to 1.38 V over the corners |
| POL | input, 1.2 V | 1 passes the impulse, 0 inverts it |
| MUTE | input, 1.2 V | 1 balances the quad drive, so the output carries no signal |
| EN | input, 1.2 V | 1 active, 0 power-down |
| IREF | input | 100 µA reference current, opened by a series switch in power-down |
| VDDA, VSSA | supply | 2.375 to 2.625 V analog supply |
| VDDD, VSSD | supply | 1.08 to 1.32 V logic supply for the input inverters and level shifters |

Change POL only in the gap between impulses. The delay from a POL edge at the pin to 90% of the new quad drive is at most 0.87 ns over the corners and temperatures (row pol_delay), so a POL edge placed 2.5 ns before an impulse leaves room for the driving logic's own delay. The setup and hold window around an impulse is not characterised yet.

EN may fall and rise at any time. When EN falls, the header opens and the switched rail is drained while the tails still run, and the clamps close only once the rail is below about 0.5 V, so an EN pulse of any width leaves no junction stressed (rows vce_at_reenable and veb_at_reenable).

## Results

Every figure below comes from one run, the full sign-off run `signoff run signoff/biphase.toml` on this tree on 2026-12-22 (verdict SIGNOFF OPEN), on the schematics with estimated wire loads. Each is the worst over the tt, slow and fast corners and every temperature and supply that the row names. Rows marked (project) are the project's own, beside the specification's.

| Row | Limit | Worst | Where | State |
|---|---|---|---|---|
| sds21_min | at least -6 dB | -5.90 dB | slow, 85 °C | met |
| sds21_max | at most 0 dB | -2.82 dB | slow, 85 °C | met |
| phase_step | at most 10° | 0.62° | slow, 85 °C | met |
| phase_step_mismatch (20 samples a corner) | at most 10° | 0.85° | slow, sample 5 | met |
| s11 | at most -8 dB | -10.1 dB | fast, -40 °C | met |
| stability (mu) | at least 1 | 1.46 | fast, -40 °C | met |
| group_delay_variation (stretch) | at most 15 ps | 9.35 ps | fast | met |
| function_typical | 20 pulses | 20 | tt | met |
| function | 20 pulses | 20 | every corner | met |
| pulse_correlation | at least 0.9 | 0.991 | fast | met |
| input_p1db (stretch) | at least -5 dBm | -0.90 dBm | fast | met |
| wake_up | at most 20 ns | 2.96 ns | slow | met |
| powerdown_current | at most 1 µA | 0.067 µA | fast | met |
| powerdown_bases_low | at most 100 mV | 0.04 mV | fast | met |
| vce_limit | at most 1.5 V | 1.35 V | fast, 2.625 V | met |
| active_power | at most 100 mW | 58.4 mW | tt | met |
| model_agreement | at most 1 dB | none | | pending, model not built |
| controller_bench, controller_reset | 0 | none | | pending, controller not built |
| controller_slack, controller_violations | at least 0 ns, 0 | none | | pending, flow not built |
| reverse_vbe_active (project) | at most 0.5 V | -0.04 V (no junction reversed) | fast | met |
| reverse_vbe_powerdown (project) | at most 0.5 V | 0.37 V | fast | met |
| emitter_current (project) | at most 2.25 mA | 1.83 mA | tt | met |
| vce_at_compression (project) | at most 1.5 V | 1.449 V | slow, 2.625 V | met |
| vce_at_wakeup (project) | at most 1.5 V | 1.379 V | slow, 2.625 V | met |
| mute_depth (project) | at most -20 dB | -145 dB | fast | met |
| pol_delay (project) | at most 1 ns | 0.23 ns | tt | met |

The mute depth is judged without mismatch. With the sparam bench's fixed-seed mismatch samples, the worst sample reaches only -17.7 dB. That is listed as an open item.

## Using it

You need the `signoff` command, which this project uses to judge every figure, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with NumPy, Matplotlib and pytest. Only a last line of SIGNOFF PASS from `signoff` means signed off. Until the open items are built, the full run ends in SIGNOFF OPEN.

Run the main job, the 20-pulse burst at typical, and draw its input and output pulses into `doc/burst_tt.png`:

```
make burst
```

Run the tests, which are the unit tests of `tools/` followed by `signoff run` on every configuration in `signoff/`:

```
make test
```

While you work on one bench, run it at one corner:

```
signoff sim signoff/biphase.toml burst --corner tt
```

### Benches

Every bench is a plain ngspice deck under `benches/` that includes the top cell and the shared fixture in `benches/include/fixture.spice`. The fixture holds 40 fF pads, 1 nH bond wires with a Q of 20 at 6.5 GHz, the 50 Ω source, the 100 Ω differential load, an sg13_hv_pmos IREF mirror on VDDA and the kit's sg13g2_buf_4 driving every logic input from VDDD. The npn13G2 probe lists in `benches/include/npn_probes.{json,inc}` are written by `tools/npn_probes.py` from the cells (`make probes`), and a unit test fails when they are out of date.

| Bench | Stimulus | Runs at tt | Time at tt |
|---|---|---|---|
| sparam | AC 0.1 to 40 GHz, passing, inverting and muted | 3 temperatures and 20 mismatch samples | 9 s |
| burst | 20 Gaussian monocycles (6.5 GHz, 100 mV peak into 50 Ω), 5 ns apart, POL alternating 2.5 ns after each | 1 | 94 s |
| wakeup | 6.5 GHz tone at -20 dBm, EN rises at 5 ns | 2 (2.5 and 2.625 V) | 36 s |
| powerdown | active, then 400 ns of power-down through all four POL and MUTE states, then active | 1 | 11 s |
| active | four impulses with POL alternating | 2 (2.5 and 2.625 V) | 22 s |
| compression | 6 GHz tone stepped from -25 to +5 dBm | 2 (2.5 and 2.625 V) | 56 s |
| reenable | impulse burst with EN low for 0.5, 2, 7 and 52 ns, POL alternating | 1 (2.625 V) | 58 s |

The times are the wall-clock times of `signoff sim signoff/biphase.toml BENCH --corner tt` on an 8-core machine, with the runs of one bench in parallel. The whole `signoff run` took 3.0 minutes there.

## Layout

gilbert_core is drawn by `layout/gilbert_core.py`, one klayout.db script that places the kit's PCells (SG13_dev) by its own coordinates. The quad halves sit diagonally across two rows, so every quad device has its centroid at the array centre, and dummies close every npn13G2 row. The RF nets (outp and outn to the loads, c5 and c6, e5 and e6 with Rdeg and C1) are drawn in mirror image about the vertical axis, and where two of them must cross they swap tracks at the axis. The tails are split into halves and interdigitated. The lower pair stays two Nx=2 devices side by side, because halves in parallel lose their names in extraction and the npn13G2 probe lists need them.

![gilbert_core layout](doc/gilbert_core_layout.png)

The block is 91.6 by 118.9 µm (10,891 µm²), and the three 1 pF MIM capacitors take most of it. Build the GDS (never committed) and its picture:

```
make gds
make layout-png
```

`signoff/gilbert_core.toml` checks the drawn block alone: the kit's DRC deck, LVS against `cells/gilbert_core.spice` and capacitance extraction, and the project's core_gain row, the core's differential gain at 6 GHz with the quad steered, between the input converter and the output buffer (`benches/blocks/core_gain.sp`).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| core_gain (extracted) | -3.5 to 0 dB | -1.51 dB | -2.01 dB | -1.47 dB |
| core_gain (schematic) | | -1.34 dB | -1.84 dB | -1.29 dB |

In `signoff/biphase.toml` the core has its `layout` key, so every bench of the modulator simulates its extracted netlist, and the other blocks are still simulated as schematics.

threshold_switch is drawn by one klayout.db script, `layout/threshold_switch.py`, from the kit's PCells (SG13_dev), placed and wired by the script's own coordinates. The device table at the top of the script mirrors `cells/threshold_switch.spice`, so a size is changed in both places. The GDS is built and never committed:

```
make gds          # build/gds/gilbert_core.gds and threshold_switch.gds
make layout-png   # doc/gilbert_core_layout.png and threshold_switch_layout.png
```

The pair row holds Q7, Qb and Q8 between two npn13G2 dummies whose terminals are all on VSSA (XQd1 and XQd2 in the schematic). The tails and their emitter resistors sit below the row, the clamps and tail switches beside the tails, and the quad-drive loads above it with qp and qn in mirror image. The long rppd are bent (the `b` parameter) with the same effective length as the straight bodies they replace. The resistor bank and the logic (inverters on VDDD, the level shifter on VSW) are below the tails, and the MIM capacitors cover the devices on Metal5 and TopMetal1.

![threshold_switch layout](doc/threshold_switch_layout.png)

`signoff/threshold_switch.toml` checks the block on its own: DRC in the kit's deck, LVS, extraction, and the quad drive of the extracted switch into a quad of npn13G2 halves, biased by bias_mirror (`benches/blocks/threshold_switch_quad.sp`). `signoff/biphase.toml` names the GDS, so every whole-modulator bench simulates the extracted switch.

| Figure | tt | slow | fast |
|---|---|---|---|
| Area | 2110 µm² (33.55 x 62.90 µm) | | |
| quad_drive_min_mv, at least 250 mV | 342.7 | 339.7 | 314.8 |
| Polarity delay into the quad (ns) | 0.49 | 0.64 | 0.42 |

## Open items

`signoff/pending` lists everything that is not met or not built, and CI prints it. In this release these are the real-number model and its agreement row, the controller with its bench, reset test and OpenROAD flow, the layout of threshold_switch, the four planted faults, the datasheet, and the mute depth under mismatch.

## Documents

- `doc/design_review.rst` holds the review of the plan, one row for each finding with its fix and the row that covers it.
- `doc/design-notes.md` records each design failure met so far, with its cause and fix.
