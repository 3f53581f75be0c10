# Enable pulse scan

The scan lowers EN for every width from 0.25 to 12 ns in steps of 0.25 ns during an impulse burst at 2.625 V, once with the rise in the gap between impulses and once with the rise 0.25 ns before an impulse. Each figure is the worst from that EN fall to the next: the highest collector-emitter voltage of a conducting npn13G2 (limit 1.5 V) and the largest reverse base-emitter voltage (limit 0.5 V). The 96 pulses of a corner are split over twelve decks in `benches/reenable_scan/`, each listed as a bench in `records/biphase_reenable_scan.toml`, which is kept out of CI.

You make the scan and this record with:

```
make reenable-scan
```

The target writes the decks again, runs every deck at tt, slow and fast, two runs at a time, with `signoff sim records/biphase_reenable_scan.toml reenable_scan_NN --corner CORNER --at vdd=2.625 --samples 0`, and replaces this page with the tables of `tools/reenable_scan_report.py`. A run that stops is listed with its reason, and its pulses count as failed.

## Results

No scan has been made with the present bias mirror. The decks and the record tools are in place, but the sign-off benches took the available time, so no width outside those of the CI benches (0.25, 3.5, 4, 4.5, 5, 5.5, 12 and 52 ns) has been run with it.
