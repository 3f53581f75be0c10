# Crossings

The sign-off corners pair slow transistors with cold, low supply and high-sheet resistors, and fast transistors with hot, high supply and low-sheet resistors. The crossings below take the same ranges in the other combinations. Each whole-modulator bench that is short enough (sparam, active, wakeup, powerdown) was run once at each crossing, on the tree of this release with the extracted gilbert_core and threshold_switch, by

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

## Results

Every row is met, except one.

| Figure | Worst over the crossings | Where | State |
|---|---|---|---|
| sds21_min | -6.30 dB | passives_low, 85 °C | missed (limit -6 dB), listed |
| sds21_max | -1.27 dB | passives_high, 27 °C | met |
| quad_drive_min_mv | 264.5 mV | passives_low, 85 °C | met |
| pol_delay | 0.87 ns | slow, 85 °C | met |
| vce_limit | 1.355 V | passives_high, 2.625 V | met |
| wake_up | 3.35 ns | slow | met |
| vce_at_wakeup | 1.429 V | fast_cold_low, 2.625 V | met |
| wakeup_rail_drained | 0.31 mV | slow | met |
| wakeup_clamps_closed | 0.70 mV | fast_hot_low | met |

The gain follows the sheet resistance of the converter's rppd loads against the fixed 50 ohm source and the 100 ohm load. Across the two passives crossings it spans -1.27 to -6.30 dB, which is wider than the 4 dB between the centring bounds of -5 and -1 dB, so no choice of the loads alone can centre both. The miss is listed in `signoff/pending` as crossing_passives_low_gain.

A first crossings run, before the threshold tails were raised to 0.85 mA, missed quad_drive_min_mv with 241 mV and sds21_min with -6.94 dB at passives_low and 85 °C (see `doc/design-notes.md`).

The full table, with the command of every run, is in `doc/crossings_table.md`.
