# Crossings

The sign-off corners pair slow transistors with cold, low supply and high-sheet resistors, and fast transistors with hot, high supply and low-sheet resistors. The crossings below take the same ranges in the other combinations. Each whole-modulator bench that is short enough (sparam, active, wakeup, powerdown) was run once at each crossing, on the tree of release 0.3 with the extracted gilbert_core and threshold_switch, by

```
make crossings
```

which runs `signoff sim crossings/biphase_crossings.toml BENCH --corner CORNER --samples 0` for every pair and writes `doc/crossings_table.md` with `tools/crossings_report.py`. The configuration lives outside `signoff/`, so CI never runs it. The sparam bench sweeps -40, 27 and 85 °C at every corner, so its rows at fast_hot_low and fast_cold_low are the same runs. The run took 24 minutes on 8 cores that were shared with a CI run.

The wakeup bench was changed afterwards to start active and wake after 18 ns of power-down, because its power-down operating point did not converge at two crossings. Its six runs were then repeated alone with the same commands, into the same folder as the other benches' runs, and `tools/crossings_report.py` rewrote the table. The sparam, active and powerdown rows are those of the full run. The six wakeup runs took 15 minutes, one after another.

| Corner | Process | VDDA | Temperature | Resistors and capacitors | HBT |
|---|---|---|---|---|---|
| slow | ss | 2.375 V | -40 °C | wcs | wcs |
| fast_hot_low | ff | 2.375 V | 85 °C | bcs | bcs |
| fast_cold_low | ff | 2.375 V | -40 °C | bcs | bcs |
| slow_hot_high | ss | 2.625 V | 85 °C | wcs | wcs |
| passives_high | ff | 2.5 V | 27 °C | wcs | bcs |
| passives_low | ss | 2.5 V | 27 °C | bcs | wcs |

Two corners were added to the configuration after that run, and `make crossings` now runs its benches there too. slow_hot_low (ss, 2.375 V, 85 °C, wcs) is where the drain's MOS devices are weakest, and passives_low_hot_low (ss, 2.375 V, 85 °C, bcs passives with wcs HBT) also gives a power-down hold made of rppd and MIM its shortest value. Neither has been run with the whole bench set, so neither is in the tables below.

## Passives crossings in CI

The two passives crossings are judged in CI by a configuration of their own, `signoff/crossings.toml`, which runs the sparam bench at -40, 27 and 85 °C at each of them with the extracted gilbert_core and threshold_switch. Its rows use the specification's limits for Sds21, the phase step and S11. You can run it alone:

```
signoff run signoff/crossings.toml
```

In the sign-off run named in the README (`bash .ci/run` on a clean clone, release 0.4) it ended in SIGNOFF PASS with these worst figures over -40, 27 and 85 °C:

| Row | Worst | Where | Limit |
|---|---|---|---|
| sds21_min | -5.58 dB | passives_low, 85 °C | at least -6 dB |
| sds21_max | -1.64 dB | passives_high, -40 °C | at most 0 dB |
| phase_step | 1.00° | passives_high, 85 °C | at most 10° |
| s11 | -13.2 dB | passives_low, 85 °C | at most -8 dB |

The table below it, from the gain repair alone before the supply repair, gave -5.61 dB at passives_low and 85 °C.

| Corner | Temperature | sds21_min | sds21_max | phase_step | s11 |
|---|---|---|---|---|---|
| passives_low | -40 °C | -5.06 dB | -4.84 dB | 0.72° | -13.1 dB |
| passives_low | 27 °C | -5.25 dB | -5.07 dB | 0.79° | -13.1 dB |
| passives_low | 85 °C | -5.61 dB | -5.43 dB | 0.84° | -13.1 dB |
| passives_high | -40 °C | -2.02 dB | -1.67 dB | 0.78° | -14.3 dB |
| passives_high | 27 °C | -2.31 dB | -1.74 dB | 0.84° | -14.3 dB |
| passives_high | 85 °C | -2.63 dB | -1.90 dB | 0.87° | -14.2 dB |

The gain follows the sheet resistance of the converter's loads against the fixed 50 ohm source and 100 ohm load, and the HBT corner's emitter resistance. In release 0.3 the two crossings spanned -6.30 to -1.27 dB. The converter's and the lower pair's devices now have twice the emitters, both converter tails follow the loads' rppd, and the quad drive is large enough to switch the degenerated quad fully when hot, so the span is -5.61 to -1.67 dB (see `doc/design-notes.md`). The margin at passives_low and 85 °C is 0.42 dB in the sign-off run, short of the 0.5 dB that was aimed for.

## Results of make crossings

The table below and `doc/crossings_table.md` come from the run of release 0.3, before the gain repair. `make crossings` was not run again on the tree of release 0.4, whose supply repair and bias mirror came after it, so this table is not a record of release 0.4. Of its benches, only the sparam bench at slow_hot_high, fast_hot_low and fast_cold_low was repeated, by `signoff sim crossings/biphase_crossings.toml sparam --corner CORNER --samples 0`, and its figures are in the second table.

Every row was met, except one.

| Figure | Worst over the crossings | Where | State |
|---|---|---|---|
| sds21_min | -6.30 dB | passives_low, 85 °C | missed (limit -6 dB), since repaired |
| sds21_max | -1.27 dB | passives_high, 27 °C | met |
| quad_drive_min_mv | 264.5 mV | passives_low, 85 °C | met |
| pol_delay | 0.87 ns | slow, 85 °C | met |
| vce_limit | 1.355 V | passives_high, 2.625 V | met |
| wake_up | 3.35 ns | slow | met |
| vce_at_wakeup | 1.429 V | fast_cold_low, 2.625 V | met |
| wakeup_rail_drained | 0.31 mV | slow | met |
| wakeup_clamps_closed | 0.70 mV | fast_hot_low | met |

These are the sparam runs repeated on this tree, worst over -40, 27 and 85 °C. fast_hot_low and fast_cold_low differ only in their own temperature, which the sparam bench replaces with all three, so their figures are the same.

| Corner | sds21_min | sds21_max | phase_step | s11 | stability | quad_drive_min_mv |
|---|---|---|---|---|---|---|
| slow_hot_high | -3.72 dB | -3.04 dB | 0.89° | -13.7 dB | 1.74 | 523 mV |
| fast_hot_low, fast_cold_low | -4.30 dB | -3.56 dB | 0.84° | -12.7 dB | 1.58 | 488 mV |

A first crossings run, before the threshold tails were raised to 0.85 mA, missed quad_drive_min_mv with 241 mV and sds21_min with -6.94 dB at passives_low and 85 °C (see `doc/design-notes.md`).

The full table of release 0.3, with the command of every run, is in `doc/crossings_table.md`.
