Test case of a crossings table.

| Corner | Bench | Row | Worst | Unit | Where | Netlist |
|---|---|---|---|---|---|---|
| passives_low | sparam | sds21_min | -6.3 | dB | passives_low temp=85 | schematic |
| passives_high | sparam | sds21_min | -1.7 | dB | passives_high temp=27 | schematic |
| passives_high | wakeup | wake_up | 2.1 | ns | passives_high | schematic |
| slow_hot_high | wakeup | no value, the simulation failed (see its log) | | | | |
