# Crossings

The sign-off corners pair slow transistors with cold, low supply and high-sheet resistors, and fast transistors with hot, high supply and low-sheet resistors. The crossings below take the same ranges in the other combinations. Each whole-modulator bench that is short enough (sparam, active, wakeup, powerdown) is run once at each crossing with the extracted gilbert_core and threshold_switch, by

```
make crossings
```

which runs `signoff sim crossings/biphase_crossings.toml BENCH --corner CORNER --samples 0` for every pair and writes `doc/crossings_table.md` with `tools/crossings_report.py`. The configuration lives outside `signoff/`, so CI never runs it. The sparam bench sweeps -40, 27 and 85 °C at every corner, so its rows at fast_hot_low and fast_cold_low are the same runs.

The wakeup bench starts active and wakes after 18 ns of power-down, because a power-down operating point did not converge at two crossings in release 0.3.

| Corner | Process | VDDA | Temperature | Resistors and capacitors | HBT |
|---|---|---|---|---|---|
| slow | ss | 2.375 V | -40 °C | wcs | wcs |
| fast_hot_low | ff | 2.375 V | 85 °C | bcs | bcs |
| fast_cold_low | ff | 2.375 V | -40 °C | bcs | bcs |
| slow_hot_high | ss | 2.625 V | 85 °C | wcs | wcs |
| passives_high | ff | 2.5 V | 27 °C | wcs | bcs |
| passives_low | ss | 2.5 V | 27 °C | bcs | wcs |

Two corners were added to the configuration after that run, and `make crossings` now runs its benches there too. slow_hot_low (ss, 2.375 V, 85 °C, wcs) is where the drain's MOS devices are weakest, and passives_low_hot_low (ss, 2.375 V, 85 °C, bcs passives with wcs HBT) also gives a power-down hold made of rppd and MIM its shortest value. Both are in the run below.

## Passives crossings in CI

The two passives crossings are judged in CI by a configuration of their own, `signoff/crossings.toml`, which runs the sparam bench at -40, 27 and 85 °C at each of them with the extracted gilbert_core and threshold_switch. Its rows use the specification's limits for Sds21, the phase step and S11. You can run it alone:

```
signoff run signoff/crossings.toml
```

In the sign-off run named in the README (`bash .ci/run` on a clean clone of this tree, 2026-12-24) it ended in SIGNOFF PASS with these worst figures over -40, 27 and 85 °C:

| Row | Worst | Where | Limit |
|---|---|---|---|
| sds21_min | -5.56 dB | passives_low, 85 °C | at least -6 dB |
| sds21_max | -1.63 dB | passives_high, -40 °C | at most 0 dB |
| phase_step | 1.02° | passives_high, 85 °C | at most 10° |
| s11 | -13.1 dB | passives_low, 85 °C | at most -8 dB |

The sign-off run of release 0.4 before the one-tail threshold switch read -5.58 dB at passives_low and 85 °C. The table below it, from the gain repair alone before the supply repair, gave -5.61 dB at passives_low and 85 °C.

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

`make crossings CROSSING_JOBS=7` was run on this tree on 2026-12-24, after the clean-clone CI run named in the README, at the eight crossings above with the sparam, active, wakeup, powerdown and supply benches. It wrote `doc/crossings_table.md`, which gives every figure with the command of its run, and took about 11 minutes on an otherwise idle 8-core machine.

Every row was met except drain_and_clamp_time, which is open at every sign-off corner too. The worst figures over the crossings are:

| Figure | Worst over the crossings | Where | Limit |
|---|---|---|---|
| sds21_min | -5.78 dB | passives_low_hot_low, 85 °C | at least -6 dB |
| sds21_max | -1.63 dB | passives_high, -40 °C | at most 0 dB |
| phase_step | 1.02° | passives_high, 85 °C | at most 10° |
| s11 | -12.8 dB | fast_cold_low, -40 °C | at most -8 dB |
| stability | 1.52 | passives_high, -40 °C | at least 1 |
| quad_drive_min_mv | 381 mV | passives_low_hot_low, 85 °C | at least 250 mV |
| pol_delay | 0.839 ns | slow, 85 °C | at most 1 ns |
| vce_limit | 1.352 V | passives_high, 2.625 V | at most 1.5 V |
| wake_up | 4.82 ns | slow_hot_low | at most 20 ns |
| vce_at_wakeup | 1.409 V | slow, 2.625 V | at most 1.5 V |
| powerdown_current | 0.038 µA | fast_hot_low | at most 1 µA |
| reverse_vbe_powerdown | 0.256 V | slow | at most 0.5 V |
| junction_at_powerdown | 0.377 V | slow, 2.625 V | at most 0.4 V |
| psrr_min_db | 39.9 dB | slow_hot_low | at least 26 dB |
| drain_and_clamp_time | 8.32 ns | slow_hot_low | at most 5 ns (missed at every crossing) |

The crossing passives_low_hot_low (ss transistors, bcs passives, 2.375 V, 85 °C) sets the lowest gain, -5.78 dB, which leaves only 0.22 dB to the specification's -6 dB. CI judges the passives crossings at 2.5 V only (`signoff/crossings.toml`), so this figure is in no CI row. The drain and clamp are slowest at slow_hot_low, 8.32 ns, where the drain's MOS devices are weakest, and a power-down hold would have to outlast that by the 1 ns the plan asks for.

The run of release 0.4 before the one-tail threshold switch, the converter's pull-downs and the gates on VDDD read -5.81 dB at passives_low_hot_low and pol_delay 0.914 ns there.

The run of release 0.3, before the gain repair, had missed sds21_min with -6.30 dB at passives_low and 85 °C, and its sparam repeats on the tree of the gain repair read -3.72 dB lowest at slow_hot_high and -4.30 dB at fast_hot_low and fast_cold_low.

A first crossings run, before the threshold tails were raised to 0.85 mA, missed quad_drive_min_mv with 241 mV and sds21_min with -6.94 dB at passives_low and 85 °C (see `doc/design-notes.md`).
