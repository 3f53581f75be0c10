# jar-biphase-macro

jar-biphase-macro is a BPSK modulator hard macro for impulse-radio UWB transmitters on IHP SG13G2. A double-balanced npn13G2 Gilbert cell passes each impulse from RFIN to the differential output either as it came or inverted, across 3.1 to 10.6 GHz. The polarity bit is applied in the gap between impulses, MUTE balances the quad drive so that nothing reaches the antenna driver while the bias settles, and EN powers the macro down between bursts with a defined wake-up time.

This is release 0.4. Every analog block is a hand-written transistor-level subcircuit, and gilbert_core and threshold_switch are drawn, so every bench of the whole modulator simulates their extracted netlists beside the schematics of the other three blocks. A synthesisable controller (`rtl/biphase_ctrl.sv`) sequences EN, MUTE and POL around the impulse gaps and goes through the kit's OpenROAD flow, and a real-number SystemVerilog model (`model/biphase_model.sv`) stands for the macro in logic benches and long records. The datasheet, `doc/datasheet.md`, gives every electrical figure over the corners and is written from the sign-off run by a committed generator.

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
| input_converter | `cells/input_converter.spice` | Splits the 50 Ω single-ended input into a differential current with a common-base (T9) and a cascoded common-emitter (T10) branch, 5.3 and 5.6 mA at tt, into 37.3 Ω rppd loads |
| gilbert_core | `cells/gilbert_core.spice` | Degenerated lower pair with split tails (2.9 mA each) and the switching quad on 97 Ω loads, each quad device in two halves with 60 Ω emitter resistors (drawn) |
| threshold_switch | `cells/threshold_switch.spice` | Shifts POL onto the switched rail, turns it into a quad drive of about 0.55 V (0.8 mA into 690 Ω), and balances the drive when MUTE is asserted (drawn) |
| output_buffer | `cells/output_buffer.spice` | Six-emitter followers with 3.6 mA tails into the 100 Ω differential load |
| bias_mirror | `cells/bias_mirror.spice` | Mirrors IREF to every tail, drives the header, drains the switched rail when EN falls and asserts the power-down clamps only once the rail is drained, and rests in power-down when VDDD is absent |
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

Change POL only in the gap between impulses. A POL edge at the pin must come at least 0.86 ns before an impulse's centre and may come as early as 0.04 ns before the centre of the one before it (worst over every corner and both ends of the temperature range, `make pol-window`, recorded in `doc/pol_window.md`), so almost the whole 5 ns gap is open to the driving logic. That record was made with the threshold switch before the one-tail repair of this release and has not been run again on this tree, whose polarity drive is faster (pol_delay 0.839 ns against 0.911 ns at slow and 85 °C), so it is listed in `signoff/pending`. The datasheet gives the window at each corner. The controller in `rtl/biphase_ctrl.sv` drives EN, MUTE and POL from a 400 MHz clock and places every edge in the gap (`doc/controller.md`).

EN may fall at any time. When EN falls, the header opens and the switched rail is drained while the tails still run, and the clamps close only once the rail is below about 0.5 V. The sign-off benches lower EN for 0.25, 3.5, 4, 4.5, 5, 5.5, 12 and 52 ns, each rising once in a gap and once 0.25 ns before an impulse, and judge the collector-emitter and reverse base-emitter voltages and the MOS junctions over every pulse and the wake-up from each rise (rows vce_at_reenable_*, veb_at_reenable_*, junction_at_reenable_* and wake_after_reenable_*). The macro has no power-down hold in this release, so there is no T_hold, and an EN rise during the drain turns the header back on at once. Pulses of 4.5 to 5.5 ns, whose rise falls while the rail drains, stop the simulator in the beta helper at slow and read 1.524 V in the converter's cascode at tt, and a 12 or 52 ns pulse rising 0.25 ns before an impulse stops it at slow, so those rows are open (`signoff/pending`), and widths between 5.5 and 12 ns are not judged. The controller keeps EN low for at least 10 ns. Three hold cells were tried and are described in `doc/design-notes.md`: a latch, which left the small-signal benches without an operating point, a one-shot, which let the muted impulse after the controller's EN fall through at up to a third of a passed one, and a one-shot with a minimum on time after each wake, whose small-signal bench lost its operating point in mismatch samples at fast. The leak came from the old threshold switch, and with the one-tail switch of this release the first one-shot's leak fell to 0.0010 of a passed impulse at tt, but the controller bench then lost its operating point at fast. Without a hold, a power-down is complete only once EN has stayed low for the drain and clamp time, 6.1 to 6.8 ns from the EN fall at the pin in the wakeup bench (row drain_and_clamp_time, open against the 5 ns budget), and that is also the shortest EN low pulse that gives a full power-down.

EN, POL and MUTE reach the macro through gates on VDDD. With VDDD absent the macro rests in power-down whatever level EN has, so EN may be driven from another supply, and when VDDD is lost while the macro is active it powers down on its own within 25 ns (row vddd_loss_to_powerdown). The powerup bench ramps both supplies over 0.2 µs in both orders with EN low and high, holds EN high from a driver on its own supply while VDDD falls in 10 ns and while VDDA ramps up without VDDD, and judges the supply current, the state reached, the time to power-down and the device stress over every ramp (rows powerup_*, vddd_loss_to_powerdown*, vce_at_powerup and veb_at_powerup).

MUTE high balances the quad drive, so the output carries no signal. The polarity pair and a balance device share one tail current, which is never switched. MUTE only moves the balance device's base from below both pair bases to above them, so every tail keeps a steady collector-emitter voltage across a MUTE edge, and the tail current then flows past both loads alike. The controller asserts MUTE at the end of every burst and releases it at the start, each time in a gap. The mute bench asserts and releases MUTE during a burst, once in a gap and once 0.25 ns before an impulse, at 2.625 V (rows vce_at_mute and veb_at_mute), and a lost VDDD mutes the switch too.

## Results

The figures come from `bash .ci/run` on a clean clone with an empty HOME, which ran `signoff run` on the four configurations in `signoff/` on 2026-12-24 in 19.6 minutes on 8 cores, after 287 unit tests had passed. On a clean clone of this tree, which adds one unit test of the datasheet generator, the same command passed 288 unit tests, ended in the same verdicts after 38.8 minutes, and `tools/datasheet.py` wrote from that run a datasheet identical to `doc/datasheet.md`. It ended in biphase SIGNOFF OPEN, with only the rows of `signoff/pending` open, and crossings, gilbert_core and threshold_switch SIGNOFF PASS. Only SIGNOFF PASS is signed off. In the biphase runs gilbert_core and threshold_switch are their extracted netlists and the other three blocks are schematics with estimated wire loads between the blocks. signoff marks such mixed runs "met on the schematic", and the extracted netlists are in each run's `cells.spice`.

Each figure below is the worst over tt, slow and fast and every temperature, supply or mismatch sample that its row names, from that run. Source T is the whole modulator on transistors with gilbert_core and threshold_switch extracted and the other blocks schematic, M the model against those transistors, C the controller's logic simulation or flow, and T+C the synthesised controller on transistors driving the modulator.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| sds21_min | at least -6 dB | -4.03 dB | fast, 85 °C | 1.97 dB | T |
| sds21_max | at most 0 dB | -3.23 dB | tt, -40 °C | 3.23 dB | T |
| sds21_min at the passives crossings (crossings) | at least -6 dB | -5.56 dB | passives_low, 85 °C | 0.44 dB | T |
| sds21_max at the passives crossings (crossings) | at most 0 dB | -1.63 dB | passives_high, -40 °C | 1.63 dB | T |
| phase_step | at most 10° | 1.01° | slow, 85 °C | 8.99° | T |
| phase_step_mismatch (20 samples a corner) | at most 10° | 2.40° | slow, sample 8 | 7.6° | T |
| s11 | at most -8 dB | -12.6 dB | fast, -40 °C | 4.6 dB | T |
| stability (mu) | at least 1 | 1.53 | fast, -40 °C | 0.53 | T |
| function, function_typical | 20 pulses | 20 | every corner | met | T |
| pulse_correlation | at least 0.9 | 0.990 | fast | 0.090 | T |
| wake_up (6.5 GHz tone; lower frequencies of the band settle later) | at most 20 ns | 4.04 ns | slow | 16.0 ns | T |
| powerdown_current | at most 1 µA | 0.041 µA | fast | 0.96 µA | T |
| vce_limit | at most 1.5 V | 1.328 V | slow, 2.625 V | 0.172 V | T |
| active_power | at most 100 mW | 59.9 mW | tt | 40.1 mW | T |
| model_agreement | at most 1 dB | 0.042 dB | slow | 0.96 dB | M |
| controller_slack | at least 0 ns | 0.131 ns | hold, fast Liberty | 0.131 ns | C |
| ctrl_burst_correlation (project) | at least 0.9 | 0.984 | slow | 0.084 | T+C |
| ctrl_burst_leaked (project) | 0 | 0 | every corner | met | T+C |
| psrr_min_db (project) | at least 26 dB | 40.0 dB | slow | 14.0 dB | T |
| psrr_min_db_mismatch (project, 20 samples a corner) | at least 26 dB | 27.3 dB | slow, sample 6 | 1.3 dB | T |
| powerup_current and its mismatch row (project) | at most 1 µA | 0.042 µA | fast | 0.96 µA | T |
| powerup_wrong_state and its mismatch row (project) | 0 | 0 | every corner and sample | met | T |
| vddd_loss_to_powerdown and its mismatch row (project) | at most 25 ns | 12.0 ns | fast | 13.0 ns | T |
| vce_at_powerup (project, VDDA and VDDD ramped over 0.2 µs) | at most 1.5 V | 1.400 V | fast | 0.100 V | T |
| veb_at_powerup (project) | at most 0.5 V | 0.288 V | fast | 0.212 V | T |
| vce_at_wakeup (project) | at most 1.5 V | 1.410 V | slow, 2.625 V | 0.090 V | T |
| vce_at_compression (project) | at most 1.5 V | 1.441 V | slow, 2.625 V | 0.059 V | T |
| vce_at_mute (project) | at most 1.5 V | 1.385 V | slow, 2.625 V | 0.115 V | T |
| veb_at_mute (project) | at most 0.5 V | 0.073 V | fast, 2.625 V | 0.427 V | T |
| vce_at_reenable_short, _long_gap (project) | at most 1.5 V | 1.428 V | short, slow, 2.625 V | 0.072 V | T |
| veb_at_reenable_short, _long_gap (project) | at most 0.5 V | 0.262 V | long_gap, slow, 2.625 V | 0.238 V | T |
| junction_at_powerdown, _reenable_short, _reenable_long_gap (project) | at most 0.4 V | 0.391 V | long_gap, slow, 2.625 V | 0.009 V | T |
| wake_after_reenable_short, _long_gap, _long_near (project) | at most 20 ns | 4.46 ns | long_gap, slow, 2.625 V | 15.5 ns | T |
| mute_depth (project, 20 samples a corner) | at most -20 dB | -26.5 dB | slow, sample 8 | 6.5 dB | T |
| pol_delay (project) | at most 1 ns | 0.839 ns | slow, 85 °C | 0.161 ns | T |
| drain_and_clamp_time (project) | at most 5 ns | 6.79 ns | slow | missed by 1.79 ns | T |
| junction_at_powerup (project) | at most 0.4 V | 0.453 V | tt, 2.625 V | missed by 0.053 V | T |

The open rows are drain_and_clamp_time and junction_at_powerup (above), and vce_at_reenable_window, veb_at_reenable_window, junction_at_reenable_window, wake_after_reenable_window, vce_at_reenable_long_near, veb_at_reenable_long_near and junction_at_reenable_long_near, whose runs stop with 'Timestep too small' in the beta helper at slow, because the macro has no power-down hold. At tt reenable_window completes, but the converter's cascode reads 1.524 V after an EN rise during the drain, so that row would miss even where the simulator runs through. Every other corner of those benches met its rows.

The datasheet (`doc/datasheet.md`) lists every row of that run as min, typ and max over the corners, with its limit, whether it is met and whether it comes from the transistors, a drawn block alone, the model or the controller. It also gives the POL setup and hold window from `make pol-window` and the model's 1,000-impulse record from `make model-record`.

The whole circuit with its logic runs in the ctrl_burst bench: the flow's synthesised controller, at transistor level from the kit's standard-cell SPICE, drives EN, MUTE and POL of the transistor modulator through the kit's buffers from a 400 MHz clock, with 8 impulses from before EN rises to after it falls. Its rows ask that the three impulses after the MUTE release pass with their latched sign and a correlation of at least 0.9, and that no muted or powered-down impulse exceeds a tenth of a passed one.

The same run catches the four planted faults: `fault_circuit` (the converter's match resistor ten times too long) fails s11, `fault_layout` (the vias at the ends of Rdeg left out of the core's script) fails LVS, `fault_circuit_model` (the converter's R12 ten times too narrow) fails the model's own gain row, and `fault_logic` (POL latched at every clock edge rather than at strobe edges) fails the controller's bench.

vce_at_compression, vce_at_wakeup and vce_at_reenable_short keep less than 0.1 V of margin, junction_at_reenable_long_gap 0.009 V (in the bias mirror, as the rail drains) and psrr_min_db_mismatch 1.3 dB. The passives crossings (ss transistors with bcs resistors and capacitors, ff with wcs, at 2.5 V) are judged in CI by their own configuration, `signoff/crossings.toml`, at -40, 27 and 85 °C (`doc/crossings.md`).

## Using it

You need the `signoff` command, which this project uses to judge every figure, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with its Python module in `$PYTHON_EXE`, Magic and Netgen, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, Icarus Verilog and Verilator, and Python 3 with NumPy, Matplotlib and pytest. Only a last line of SIGNOFF PASS from `signoff` means signed off.

Run the main job, the 20-pulse burst at typical, and draw its input and output pulses into `doc/burst_tt.png`:

```
make burst
```

Run the tests, which are the unit tests of `tools/` and the model, the GDS of both drawn blocks, the controller's SPICE netlist and `signoff run` on every configuration in `signoff/`:

```
make test
```

While you work on one bench, run it at one corner:

```
signoff sim signoff/biphase.toml burst --corner tt
```

Run the whole-modulator benches sparam, active, wakeup, powerdown and supply at the crossings of the ranges, outside CI, three runs at a time (`CROSSING_JOBS`), and write `doc/crossings_table.md`:

```
make crossings
```

Scan every EN low width from 0.25 to 16 ns in 0.25 ns steps at tt, slow and fast, with the rise in a gap and 0.25 ns before an impulse, outside CI, and write `doc/reenable_scan.md` (`SCAN_JOBS` runs at a time, two by default):

```
make reenable-scan
```

Build the controller through the OpenROAD flow into `build/controller/` (the same script that the flow bench runs), or only its synthesised netlist as kit cells in SPICE (`build/ctrl_netlist/biphase_ctrl.spice`), which the ctrl_burst bench includes:

```
make controller
make controller-netlist
```

Write the model's parameters at tt from the block simulations into `model/params_tt.txt`, which the controller's bench reads, and run the 1,000-impulse record through the model into `doc/model_record.md` and `doc/model_spectrum.png`:

```
make model-params
make model-record
```

Scan the POL setup and hold window with `benches/pol_window.sp` at tt (-40, 27 and 85 °C) and at slow and fast (-40 and 85 °C), outside CI, and write `doc/pol_window.md` (seven runs of 335 ns, two at a time, about 55 minutes on a shared 8-core machine):

```
make pol-window
```

Draw the datasheet plots into `doc/datasheet/` and write `doc/datasheet.md` from a finished sign-off run and the records in `doc/`. Name the run folder and describe the run, because every figure on the sheet names it:

```
make datasheet DATASHEET_RUN=build/signoff DATASHEET_LABEL='`bash .ci/run` on a clean clone (DATE, release 0.4)'
```

### Benches

Every bench is a plain ngspice deck under `benches/` that includes the top cell and the shared fixture in `benches/include/fixture.spice`. The fixture holds 40 fF pads, 1 nH bond wires with a Q of 20 at 6.5 GHz, the 50 Ω source, the 100 Ω differential load, an sg13_hv_pmos IREF mirror on VDDA and the kit's sg13g2_buf_4 driving every logic input from VDDD. The npn13G2 probe lists in `benches/include/npn_probes.{json,inc}` are written by `tools/npn_probes.py` from the cells (`make probes`), and a unit test fails when they are out of date. The MOS probe lists in `benches/include/mos_probes.{json,inc}` hold the drain, source and bulk nodes of every sg13_hv and sg13_lv device of the analog blocks and are written the same way by `tools/mos_probes.py`. `tools/mos_junction.py` reads them in the powerdown, reenable and powerup benches and prints junction_forward_max_v, the largest forward drain or source junction bias of any MOS device, which the junction_at_* rows hold to 0.4 V.

| Bench | Stimulus | Runs at tt | Time at tt |
|---|---|---|---|
| sparam | AC 0.1 to 40 GHz, passing, inverting and muted, with the quad drive of each state | 3 temperatures and 20 mismatch samples | 22 s |
| burst | 20 Gaussian monocycles (6.5 GHz, 100 mV peak into 50 Ω), 5 ns apart, POL alternating 2.5 ns after each | 1 | 202 s |
| wakeup | 6.5 GHz tone at -20 dBm, active start, EN low from 2 to 20 ns | 2 (2.5 and 2.625 V) | 128 s |
| powerdown | active, then 400 ns of power-down through all four POL and MUTE states, then active | 2 (2.5 and 2.625 V) | 25 s |
| active | four impulses with POL alternating | 4 (2.5 and 2.625 V, -40 and 85 °C) | 50 s |
| compression | 6 GHz tone stepped from -25 to +5 dBm | 2 (2.5 and 2.625 V) | 170 s |
| reenable_short | impulse burst, POL alternating, EN low for 0.25, 3.5 and 4 ns, each rising once in a gap and once 0.25 ns before an impulse | 1 (2.625 V) | 66 s |
| reenable_window | the same with EN low for 4.5, 5 and 5.5 ns, whose rises fall while the rail drains | 1 (2.625 V) | 29 s (stops) |
| reenable_long_gap | the same with EN low for 12 and 52 ns, rising in a gap | 1 (2.625 V) | 51 s |
| reenable_long_near | the same with EN low for 12 and 52 ns, rising 0.25 ns before an impulse | 1 (2.625 V) | 54 s |
| rewake_short, rewake_window, rewake_long_gap, rewake_long_near | 6.5 GHz tone at -20 dBm with the EN pulses of the matching reenable deck, wake-up read from the tone's envelope after each rise | 1 (2.625 V) each | 91, 106, 69 and 79 s |
| powerup | VDDA and VDDD ramped over 0.2 µs in both orders, with EN low and high, VDDD removed while active, EN tied to VDDD, then VDDD lost in 10 ns and VDDA ramped without VDDD while EN is held high from a supply of its own | 2 (2.5 and 2.625 V) and 3 mismatch samples | 122 s |
| mute | impulse burst at 2.625 V, POL alternating, MUTE asserted and released once in a gap and once 0.25 ns before an impulse | 1 (2.625 V) | 44 s |
| supply | AC ripple on VDDA outside the bond wire, 1 MHz to 10.6 GHz, in both POL states, IREF from a mirror on the VDDA pin | 1 and 20 mismatch samples | about 1 s a run |
| model | block simulations for the model's parameters, the model driven by a 6 GHz tone, the whole modulator's Sds21 at 6 GHz | 1 | 82 s |
| ctrl_burst | the synthesised controller on transistors gating 8 impulses from its reset through a burst's start and end | 1 | 222 s |
| logic | the controller's testbench around the model and its reset test, in Icarus Verilog | 1 (no corners) | 45 s |
| flow | the controller through the OpenROAD flow, routed, and timed at the slow and fast Liberty corners | 1 (no corners) | 106 s |

The times are the wall-clock times of `signoff sim signoff/biphase.toml BENCH --corner tt` on this tree, with the runs of one bench in parallel. The times of the reenable, rewake, powerup and supply benches were read from the file times of their tt run folders in the CI run above, while that run shared the 8 cores with the other corners and benches. Six of the first seven were measured in release 0.2, one bench after another on an otherwise idle 8-core machine. wakeup, model, ctrl_burst, logic and flow were measured in this release while other simulations shared the machine. In the CI run above the ctrl_burst bench took 238, 224 and 234 s at tt, slow and fast. It runs on ngspice's KLU solver, because its 87 standard cells cost four times the analog netlist in every Newton iteration and three times as much at slow as at tt (`doc/design-notes.md`).

## Layout

Both drawn blocks are built by one klayout.db script each, which places the kit's PCells (SG13_dev) and wires them by its own coordinates. A device table at the top of each script mirrors the block's schematic, so a size is changed in both places. The GDS is built from the scripts and never committed:

```
make gds          # build/gds/gilbert_core.gds and threshold_switch.gds
make layout-png   # doc/gilbert_core_layout.png and doc/threshold_switch_layout.png
```

Each block has its own configuration of kind analog (`signoff/gilbert_core.toml`, `signoff/threshold_switch.toml`), which runs the kit's DRC deck, LVS against the block's schematic, capacitance extraction and one row on the block alone. `signoff/biphase.toml` names both GDS files, so every bench of the whole modulator simulates their extracted netlists, and the estimated wire loads inside them are gone from their schematics.

Every DC path of both blocks is sized for its current. Each script lists the sections of its supply, load and tail paths (a line's drawn width, a group of cuts or an rppd body), and `layout/current_density.py` measures each in the drawn layout against the SG13G2 Process Specification (section 2.15, Maximum Current Densities, and section 2.8 for rppd): 1 mA/µm on Metal1, 2 mA/µm on Metal2 to Metal5 and 0.4 mA a Via1 to Via4 cut. The currents are the largest of an operating point at 85 °C over tt (2.5 V), slow and fast (2.625 V) with 10% added, 6.4 mA for the core's loads and 0.95 mA for the threshold switch's tails. `make gds` stops without writing a GDS when a section carries more than its rule, and prints every section with its current and limit.

| Block | Script | Size | Area |
|---|---|---|---|
| gilbert_core | `layout/gilbert_core.py` | 91.6 x 127.3 µm | 11,657 µm² |
| threshold_switch | `layout/threshold_switch.py` | 34.0 x 63.0 µm | 2,142 µm² |

### gilbert_core

The quad halves sit diagonally across two rows, so every quad device has its centroid at the array centre, and dummies close every npn13G2 row. The RF nets (outp and outn to the loads, c5 and c6, e5 and e6 with Rdeg and C1) are drawn in mirror image about the vertical axis, and where two of them must cross they swap tracks at the axis. The tails are split into halves and interdigitated. The lower pair stays two Nx=4 devices side by side, because halves in parallel lose their names in extraction and the npn13G2 probe lists need them. The three 1 pF MIM capacitors take most of the area. Its own row, core_gain, is the core's differential gain at 6 GHz with the quad steered, between the input converter and the output buffer (`benches/blocks/core_gain.sp`).

![gilbert_core layout](doc/gilbert_core_layout.png)

### threshold_switch

The pair row holds Q7, Qb and Q8 between two npn13G2 dummies whose terminals are all on VSSA. The shared tail and its emitter resistor sit below the row, the clamp and the balance base switch (XMm) beside the tail, and the quad-drive loads above it with qp and qn in mirror image. The long rppd are bent with the same effective length as the straight bodies in the first schematic. The resistor bank, with the balance base divider at its end, and the logic (the POL and MUTE inverters on VDDD, the level shifter on the switched rail with its power-down holds and followers) are below the tail, and the MIM capacitors cover the devices. Its own row is the quad drive of the extracted switch into a quad, biased by bias_mirror (`benches/blocks/threshold_switch_quad.sp`).

![threshold_switch layout](doc/threshold_switch_layout.png)

## Open items

`signoff/pending` lists everything that is not met, and CI prints it. In this release these are:

- the EN pulses whose rise falls while the rail drains (4.5 to 5.5 ns) and a long pulse rising 0.25 ns before an impulse, whose runs stop the simulator in the beta helper at slow, and the 1.524 V that the converter's cascode reaches at tt after such a rise, because the macro has no power-down hold;
- the hold itself, with what depends on it (T_hold, the hold margin figure, a second EN fall as the hold ends, a controller minimum power-down of at least the longest hold), after three recorded cells (`doc/design-notes.md`);
- the drain and clamp time, 6.79 ns at slow and 8.32 ns at slow_hot_low (`make crossings`) against the 5 ns budget;
- the junction of the threshold switch's MUTE inverter, which is dragged 0.45 V below VSSA when VDDD is lost while active;
- the records of `make reenable-scan` and `make pol-window`, which were made before the circuit changes of this tree and not run again;
- Sds21 of -5.78 dB at ss transistors with bcs passives, 2.375 V and 85 °C (`doc/crossings.md`), a crossing that no CI row judges.

## Documents

- `doc/datasheet.md` is the user's datasheet, written by `make datasheet` from the sign-off run, with its plots in `doc/datasheet/`.
- `doc/design_review.rst` holds the reviews of the plan and of each release, one row for each finding with its state and the row that covers it.
- `doc/controller.md` describes the controller, its timing, its testbench and its flow.
- `doc/design-notes.md` records each design failure met so far, with its cause and fix.
- `doc/crossings.md` records the benches run at the crossings of the ranges, with `doc/crossings_table.md`, which `make crossings` writes.
- `doc/pol_window.md` records the POL setup and hold scan of `make pol-window`.
- `doc/reenable_scan.md` is the record of `make reenable-scan`, the scan of every EN low width from 0.25 to 16 ns.
- `doc/model_record.md` records the model's 1,000-impulse burst of `make model-record`, with `doc/model_spectrum.png`.
