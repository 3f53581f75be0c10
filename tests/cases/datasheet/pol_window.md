Test case of a POL window record.

| Corner | Temperature (°C) | Setup (ns) | Hold (ns) |
|---|---|---|---|
| tt | 27 | 0.50 | -0.10 |
| slow | -40 | 0.80 | 0.20 |
| fast | 85 | 0.40 | -0.20 |
| worst | | 0.80 | 0.20 |

Command: `make pol-window`, run on 2026-12-22. It ran these, one after the other:

```
signoff sim test
```
