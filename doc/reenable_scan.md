# Enable pulse scan

The scan lowers EN for every width from 0.25 to 16 ns in steps of 0.25 ns during an impulse burst at 2.625 V, once with the rise in the gap between impulses and once with the rise 0.25 ns before an impulse. Each figure is the worst from that EN fall to the next: the highest collector-emitter voltage of a conducting npn13G2 (limit 1.5 V) and the largest reverse base-emitter voltage (limit 0.5 V). A run that stopped is listed as stopped, and its pulses count as failed.

The runs were made on 2026-12-23 with:

```
make reenable-scan SCAN_JOBS=7
```

## tt

Worst over the pulses that ran: 1.413 V collector-emitter and 0.369 V reverse base-emitter, with 48 pulses in stopped runs and 0 not run.

| EN low (ns) | VCE, gap (V) | VEB, gap (V) | VCE, near (V) | VEB, near (V) |
|---|---|---|---|---|
| 0.25 | 1.258 | -0.039 | 1.258 | -0.039 |
| 0.5 | 1.258 | -0.039 | 1.258 | -0.039 |
| 0.75 | 1.258 | -0.039 | 1.258 | -0.039 |
| 1 | 1.258 | -0.039 | 1.258 | -0.039 |
| 1.25 | 1.258 | -0.039 | 1.258 | -0.039 |
| 1.5 | 1.260 | -0.039 | 1.258 | -0.039 |
| 1.75 | 1.262 | -0.039 | 1.258 | -0.039 |
| 2 | 1.264 | -0.039 | 1.258 | -0.039 |
| 2.25 | 1.267 | -0.039 | 1.259 | -0.039 |
| 2.5 | 1.268 | -0.039 | 1.258 | -0.039 |
| 2.75 | 1.271 | -0.039 | 1.258 | -0.039 |
| 3 | 1.273 | -0.039 | 1.258 | -0.039 |
| 3.25 | 1.276 | -0.039 | 1.258 | -0.039 |
| 3.5 | 1.278 | -0.039 | 1.258 | -0.039 |
| 3.75 | 1.282 | -0.039 | 1.258 | -0.039 |
| 4 | 1.291 | -0.035 | 1.260 | -0.034 |
| 4.25 | stopped | stopped | stopped | stopped |
| 4.5 | stopped | stopped | stopped | stopped |
| 4.75 | stopped | stopped | stopped | stopped |
| 5 | stopped | stopped | stopped | stopped |
| 5.25 | stopped | stopped | stopped | stopped |
| 5.5 | stopped | stopped | stopped | stopped |
| 5.75 | stopped | stopped | stopped | stopped |
| 6 | stopped | stopped | stopped | stopped |
| 6.25 | 1.412 | 0.136 | 1.413 | 0.136 |
| 6.5 | 1.403 | 0.135 | 1.402 | 0.135 |
| 6.75 | 1.393 | 0.148 | 1.394 | 0.151 |
| 7 | 1.386 | 0.178 | 1.386 | 0.177 |
| 7.25 | stopped | stopped | stopped | stopped |
| 7.5 | stopped | stopped | stopped | stopped |
| 7.75 | stopped | stopped | stopped | stopped |
| 8 | stopped | stopped | stopped | stopped |
| 8.25 | 1.364 | 0.200 | 1.364 | 0.252 |
| 8.5 | 1.361 | 0.200 | 1.362 | 0.273 |
| 8.75 | 1.359 | 0.200 | 1.359 | 0.293 |
| 9 | 1.357 | 0.200 | 1.359 | 0.309 |
| 9.25 | 1.356 | 0.200 | 1.356 | 0.321 |
| 9.5 | 1.355 | 0.200 | 1.355 | 0.333 |
| 9.75 | 1.354 | 0.205 | 1.354 | 0.342 |
| 10 | 1.353 | 0.210 | 1.353 | 0.348 |
| 10.25 | stopped | stopped | stopped | stopped |
| 10.5 | stopped | stopped | stopped | stopped |
| 10.75 | stopped | stopped | stopped | stopped |
| 11 | stopped | stopped | stopped | stopped |
| 11.25 | 1.350 | 0.274 | 1.351 | 0.366 |
| 11.5 | 1.349 | 0.294 | 1.350 | 0.369 |
| 11.75 | 1.350 | 0.309 | 1.350 | 0.369 |
| 12 | 1.349 | 0.320 | 1.349 | 0.367 |
| 12.25 | stopped | stopped | stopped | stopped |
| 12.5 | stopped | stopped | stopped | stopped |
| 12.75 | stopped | stopped | stopped | stopped |
| 13 | stopped | stopped | stopped | stopped |
| 13.25 | 1.348 | 0.362 | 1.348 | 0.358 |
| 13.5 | 1.349 | 0.367 | 1.348 | 0.359 |
| 13.75 | 1.348 | 0.366 | 1.347 | 0.355 |
| 14 | 1.348 | 0.367 | 1.348 | 0.351 |
| 14.25 | 1.348 | 0.367 | 1.347 | 0.350 |
| 14.5 | 1.348 | 0.369 | 1.348 | 0.345 |
| 14.75 | 1.348 | 0.368 | 1.347 | 0.343 |
| 15 | 1.348 | 0.366 | 1.347 | 0.351 |
| 15.25 | stopped | stopped | stopped | stopped |
| 15.5 | stopped | stopped | stopped | stopped |
| 15.75 | stopped | stopped | stopped | stopped |
| 16 | stopped | stopped | stopped | stopped |

## slow

Worst over the pulses that ran: 1.320 V collector-emitter and -0.035 V reverse base-emitter, with 96 pulses in stopped runs and 0 not run.

| EN low (ns) | VCE, gap (V) | VEB, gap (V) | VCE, near (V) | VEB, near (V) |
|---|---|---|---|---|
| 0.25 | 1.296 | -0.051 | 1.296 | -0.051 |
| 0.5 | 1.296 | -0.051 | 1.296 | -0.051 |
| 0.75 | 1.296 | -0.051 | 1.296 | -0.051 |
| 1 | 1.296 | -0.051 | 1.296 | -0.051 |
| 1.25 | 1.296 | -0.051 | 1.296 | -0.051 |
| 1.5 | 1.305 | -0.051 | 1.296 | -0.051 |
| 1.75 | 1.308 | -0.051 | 1.296 | -0.051 |
| 2 | 1.310 | -0.051 | 1.296 | -0.051 |
| 2.25 | 1.312 | -0.051 | 1.296 | -0.051 |
| 2.5 | 1.314 | -0.051 | 1.296 | -0.051 |
| 2.75 | 1.316 | -0.051 | 1.296 | -0.051 |
| 3 | 1.318 | -0.051 | 1.296 | -0.051 |
| 3.25 | 1.319 | -0.051 | 1.296 | -0.051 |
| 3.5 | 1.319 | -0.046 | 1.298 | -0.046 |
| 3.75 | 1.320 | -0.041 | 1.318 | -0.041 |
| 4 | 1.310 | -0.035 | 1.296 | -0.035 |
| 4.25 | stopped | stopped | stopped | stopped |
| 4.5 | stopped | stopped | stopped | stopped |
| 4.75 | stopped | stopped | stopped | stopped |
| 5 | stopped | stopped | stopped | stopped |
| 5.25 | stopped | stopped | stopped | stopped |
| 5.5 | stopped | stopped | stopped | stopped |
| 5.75 | stopped | stopped | stopped | stopped |
| 6 | stopped | stopped | stopped | stopped |
| 6.25 | stopped | stopped | stopped | stopped |
| 6.5 | stopped | stopped | stopped | stopped |
| 6.75 | stopped | stopped | stopped | stopped |
| 7 | stopped | stopped | stopped | stopped |
| 7.25 | stopped | stopped | stopped | stopped |
| 7.5 | stopped | stopped | stopped | stopped |
| 7.75 | stopped | stopped | stopped | stopped |
| 8 | stopped | stopped | stopped | stopped |
| 8.25 | stopped | stopped | stopped | stopped |
| 8.5 | stopped | stopped | stopped | stopped |
| 8.75 | stopped | stopped | stopped | stopped |
| 9 | stopped | stopped | stopped | stopped |
| 9.25 | stopped | stopped | stopped | stopped |
| 9.5 | stopped | stopped | stopped | stopped |
| 9.75 | stopped | stopped | stopped | stopped |
| 10 | stopped | stopped | stopped | stopped |
| 10.25 | stopped | stopped | stopped | stopped |
| 10.5 | stopped | stopped | stopped | stopped |
| 10.75 | stopped | stopped | stopped | stopped |
| 11 | stopped | stopped | stopped | stopped |
| 11.25 | stopped | stopped | stopped | stopped |
| 11.5 | stopped | stopped | stopped | stopped |
| 11.75 | stopped | stopped | stopped | stopped |
| 12 | stopped | stopped | stopped | stopped |
| 12.25 | stopped | stopped | stopped | stopped |
| 12.5 | stopped | stopped | stopped | stopped |
| 12.75 | stopped | stopped | stopped | stopped |
| 13 | stopped | stopped | stopped | stopped |
| 13.25 | stopped | stopped | stopped | stopped |
| 13.5 | stopped | stopped | stopped | stopped |
| 13.75 | stopped | stopped | stopped | stopped |
| 14 | stopped | stopped | stopped | stopped |
| 14.25 | stopped | stopped | stopped | stopped |
| 14.5 | stopped | stopped | stopped | stopped |
| 14.75 | stopped | stopped | stopped | stopped |
| 15 | stopped | stopped | stopped | stopped |
| 15.25 | stopped | stopped | stopped | stopped |
| 15.5 | stopped | stopped | stopped | stopped |
| 15.75 | stopped | stopped | stopped | stopped |
| 16 | stopped | stopped | stopped | stopped |

## fast

Worst over the pulses that ran: 1.351 V collector-emitter and 0.362 V reverse base-emitter, with 40 pulses in stopped runs and 0 not run.

| EN low (ns) | VCE, gap (V) | VEB, gap (V) | VCE, near (V) | VEB, near (V) |
|---|---|---|---|---|
| 0.25 | 1.331 | -0.038 | 1.331 | -0.038 |
| 0.5 | 1.331 | -0.038 | 1.331 | -0.038 |
| 0.75 | 1.331 | -0.038 | 1.331 | -0.038 |
| 1 | 1.331 | -0.038 | 1.331 | -0.038 |
| 1.25 | 1.331 | -0.038 | 1.331 | -0.038 |
| 1.5 | 1.331 | -0.038 | 1.331 | -0.038 |
| 1.75 | 1.331 | -0.038 | 1.331 | -0.038 |
| 2 | 1.331 | -0.038 | 1.331 | -0.036 |
| 2.25 | 1.331 | -0.038 | 1.331 | -0.038 |
| 2.5 | 1.331 | -0.037 | 1.331 | -0.038 |
| 2.75 | 1.331 | -0.038 | 1.331 | -0.038 |
| 3 | 1.331 | -0.038 | 1.331 | -0.038 |
| 3.25 | 1.331 | -0.038 | 1.331 | -0.038 |
| 3.5 | 1.331 | -0.038 | 1.331 | -0.038 |
| 3.75 | 1.331 | -0.038 | 1.331 | -0.038 |
| 4 | 1.331 | -0.037 | 1.331 | -0.037 |
| 4.25 | 1.331 | -0.034 | 1.331 | -0.034 |
| 4.5 | 1.331 | -0.030 | 1.331 | -0.030 |
| 4.75 | 1.331 | -0.027 | 1.331 | -0.027 |
| 5 | 1.331 | -0.025 | 1.331 | -0.025 |
| 5.25 | stopped | stopped | stopped | stopped |
| 5.5 | stopped | stopped | stopped | stopped |
| 5.75 | stopped | stopped | stopped | stopped |
| 6 | stopped | stopped | stopped | stopped |
| 6.25 | stopped | stopped | stopped | stopped |
| 6.5 | stopped | stopped | stopped | stopped |
| 6.75 | stopped | stopped | stopped | stopped |
| 7 | stopped | stopped | stopped | stopped |
| 7.25 | stopped | stopped | stopped | stopped |
| 7.5 | stopped | stopped | stopped | stopped |
| 7.75 | stopped | stopped | stopped | stopped |
| 8 | stopped | stopped | stopped | stopped |
| 8.25 | 1.351 | 0.177 | 1.351 | 0.269 |
| 8.5 | 1.347 | 0.177 | 1.346 | 0.288 |
| 8.75 | 1.347 | 0.176 | 1.340 | 0.304 |
| 9 | 1.343 | 0.178 | 1.342 | 0.317 |
| 9.25 | 1.346 | 0.188 | 1.336 | 0.325 |
| 9.5 | 1.343 | 0.193 | 1.341 | 0.336 |
| 9.75 | 1.346 | 0.199 | 1.336 | 0.341 |
| 10 | 1.342 | 0.203 | 1.336 | 0.347 |
| 10.25 | stopped | stopped | stopped | stopped |
| 10.5 | stopped | stopped | stopped | stopped |
| 10.75 | stopped | stopped | stopped | stopped |
| 11 | stopped | stopped | stopped | stopped |
| 11.25 | 1.345 | 0.288 | 1.340 | 0.362 |
| 11.5 | 1.342 | 0.304 | 1.337 | 0.362 |
| 11.75 | 1.346 | 0.317 | 1.339 | 0.360 |
| 12 | 1.341 | 0.328 | 1.337 | 0.359 |
| 12.25 | 1.345 | 0.337 | 1.339 | 0.358 |
| 12.5 | 1.341 | 0.343 | 1.337 | 0.355 |
| 12.75 | 1.345 | 0.349 | 1.339 | 0.356 |
| 13 | 1.341 | 0.354 | 1.337 | 0.353 |
| 13.25 | 1.341 | 0.358 | 1.337 | 0.350 |
| 13.5 | 1.345 | 0.362 | 1.338 | 0.349 |
| 13.75 | 1.341 | 0.361 | 1.337 | 0.344 |
| 14 | 1.345 | 0.361 | 1.338 | 0.343 |
| 14.25 | 1.341 | 0.362 | 1.337 | 0.339 |
| 14.5 | 1.345 | 0.361 | 1.338 | 0.336 |
| 14.75 | 1.341 | 0.358 | 1.337 | 0.343 |
| 15 | 1.345 | 0.358 | 1.337 | 0.349 |
| 15.25 | stopped | stopped | stopped | stopped |
| 15.5 | stopped | stopped | stopped | stopped |
| 15.75 | stopped | stopped | stopped | stopped |
| 16 | stopped | stopped | stopped | stopped |

## Failures

| Corner | Deck | Widths (ns) | Reason |
|---|---|---|---|
| tt | reenable_scan_05 | 4.25 to 5 | reenable_scan_05 tt vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.625e-07, timestep = 1.25e-23: trouble with xdut.xconv.xq9:npn13g2_nx_vbi |
| tt | reenable_scan_06 | 5.25 to 6 | reenable_scan_06 tt vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.25e-08, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_nx_v |
| tt | reenable_scan_08 | 7.25 to 8 | reenable_scan_08 tt vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.625e-07, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_nx_ |
| tt | reenable_scan_11 | 10.25 to 11 | reenable_scan_11 tt vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.25e-08, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_nx_v |
| tt | reenable_scan_13 | 12.25 to 13 | reenable_scan_13 tt vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.225e-07, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_nx_ |
| tt | reenable_scan_16 | 15.25 to 16 | reenable_scan_16 tt vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.025e-07, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_nx_ |
| slow | reenable_scan_05 | 4.25 to 5 | reenable_scan_05 slow vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.625e-07, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_n |
| slow | reenable_scan_06 | 5.25 to 6 | reenable_scan_06 slow vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.25e-08, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_nx |
| slow | reenable_scan_07 | 6.25 to 7 | reenable_scan_07 slow vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.75e-08, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_nx |
| slow | reenable_scan_08 | 7.25 to 8 | reenable_scan_08 slow vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.75e-08, timestep = 1.25e-23: trouble with xdut.xcore.xq5ta:npn13g2_nx_ |
| slow | reenable_scan_09 | 8.25 to 9 | reenable_scan_09 slow vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.175e-07, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_n |
| slow | reenable_scan_10 | 9.25 to 10 | reenable_scan_10 slow vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 6.25e-08, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_nx |
| slow | reenable_scan_11 | 10.25 to 11 | reenable_scan_11 slow vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.25e-08, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_nx |
| slow | reenable_scan_12 | 11.25 to 12 | reenable_scan_12 slow vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.75e-08, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_nx |
| slow | reenable_scan_13 | 12.25 to 13 | reenable_scan_13 slow vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.225e-07, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_n |
| slow | reenable_scan_14 | 13.25 to 14 | reenable_scan_14 slow vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.675e-07, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_n |
| slow | reenable_scan_15 | 14.25 to 15 | reenable_scan_15 slow vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.375e-07, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_n |
| slow | reenable_scan_16 | 15.25 to 16 | reenable_scan_16 slow vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.025e-07, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_n |
| fast | reenable_scan_06 | 5.25 to 6 | reenable_scan_06 fast vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.25e-08, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_nx |
| fast | reenable_scan_07 | 6.25 to 7 | reenable_scan_07 fast vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.10414e-07, timestep = 1.25e-23: trouble with xdut.xbias.xqdrop:npn13g2 |
| fast | reenable_scan_08 | 7.25 to 8 | reenable_scan_08 fast vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.625e-07, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_n |
| fast | reenable_scan_11 | 10.25 to 11 | reenable_scan_11 fast vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.25e-08, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_nx |
| fast | reenable_scan_16 | 15.25 to 16 | reenable_scan_16 fast vdd=2.625: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.025e-07, timestep = 1.25e-23: trouble with xdut.xbias.xqhelp:npn13g2_n |
