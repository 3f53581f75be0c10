Test case of a POL window record.

| Corner | Temperature (°C) | Setup (ns) | Hold (ns) | Netlist |
|---|---|---|---|---|
| tt | 27 | 0.50 | -0.10 | schematic |
| slow | -40 | 0.80 | 0.20 | schematic |
| fast | 85 | 0.40 | -0.20 | schematic |
| worst | | 0.80 | 0.20 | |

Command: `make pol-window`, run on 2026-12-22.
