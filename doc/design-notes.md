# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from `signoff sim` runs of the named bench at the named corner.

## Quad polarity inverted
The first signal-path run (`benches/blocks/signal_path_tb.sp`, tt) showed Sds21 near -171 degrees at 3.1 GHz with QP high, so POL = 1 would have inverted the impulse. The quad's bases were wired so that QP steered the lower pair's current to the opposite load. The bases of T1 to T4 were exchanged, and the phase at 3.1 GHz became +6 degrees.

## Tail currents 20 to 50% high
With the tail bias taken from a bench reference that had a beta helper, the core and follower tails ran at 3.4 and 5.4 mA. The first emitter resistors were sized from the plan's VBE estimate, which left too little drop across them. The rsil emitter resistors were lengthened to 14.9 um, which set 3.1 and 3.8 mA at tt.

## Input match lost through the ground bond wire
The first sparam run gave S11 of -9.5 dB in the band. The input port's return was on the bench ground, so the signal current came back through the 1 nH VSSA bond wire, which is 67 ohm at 10.6 GHz. The pulse generator sits on the same die, so the port, its source and the pads are now referenced to the VSSA pin. S11 became -14.2 dB at tt.

## VBE multiplier above the collector-emitter limit
The lower-pair bias is a VBE multiplier whose output sits at about 1.6 V when cold. Its transistor had its collector on that node, so its VCE was 1.61 V at the slow corner with 2.625 V. A 1.1 kohm resistor now feeds the collector from the output node, which leaves the output level and its low impedance as they were and takes VCE down to 1.28 V.

## Beta helper and common-base stage above 1.5 V at wake-up
The first wakeup run with the vce_at_wakeup row (tt, 2.625 V) gave 2.70 V in the bias mirror's beta helper. Its collector hung from VDDA with a reservoir capacitor that stayed charged in power-down, while its emitter (vbias) started from the clamp at 0 V. The helper's collector resistor now hangs from the switched rail and the reservoir is gone. The next run gave 2.44 V in T9: the common-base bias vcb came from a divider with a 1 ns filter, so vcb lagged the 1 ns rise of the switched rail and T9 charged the 4 pF input capacitor with its emitter near 0 V. A capacitor from the rail to vcb now lifts vcb with the rail, and the reference divider of the threshold switch got the same treatment. The slow corner then gave 1.5003 V in the reference transistor, whose series resistor was raised from 4.0 to 6.5 kohm. The row is now met at every corner, with 1.379 V at slow and 2.625 V in the full sign-off run named in the README.

## No operating point in power-down at fast
The wakeup bench at fast stopped with "Transient op failed, timestep too small", every node voltage NaN, after gmin and source stepping had failed. Changing itl1, itl6, gmin, rshunt or abstol did not help, and whether the transient fallback succeeded depended on capacitor values. A `.nodeset` of the power-down levels of pd, vsw, vbias and IREF in the bench lets the first Newton step start near the answer, and the run then converges at every corner.

## Collector-emitter stress at the +5 dBm compression step
The first full run missed the project's vce_at_compression row with 1.631 V in the converter's common-base tail at fast and 2.625 V. The common-base bias was a fixed fraction of the rail and the lower-pair bias a 1.8 VBE multiplier, so both emitter levels rose by about 0.4 V from slow to fast and the +5 dBm lobes added 0.5 V on top. Three changes were needed:

1. vcb now comes from two diode-connected npn13G2, so the converter emitters sit one VBE up at every corner, and the converter's common-mode resistor went from 48 to 60 ohm. The lower-pair bias is a 1.3 VBE multiplier blended with 0.35 of the rail, which holds it near 1.5 V over temperature. Result: 1.543 V, now in the lower pair (T6) at fast.
2. A common 200 ohm resistor lowers the quad drive by 0.15 V, and a 17 ohm common-mode resistor lowers the core outputs for the follower tails. Result: 1.429 V at fast and 1.505 V at slow, now in a follower, because the outputs had become too low when cold.
3. The core's common-mode resistor went to 8.4 ohm, which splits the follower headroom between follower and tail. Result: 1.449 V at slow, 1.441 V at fast, 1.373 V at tt, all at 2.625 V.

## Mute depth lost to mismatch
Muting first steered the tail into a second pair whose collectors shared the quad-drive loads. Without mismatch the muted output was 145 dB down. With the fixed-seed mismatch samples, though, it was only 8.0 dB down in the worst sample at fast, because the pair and load mismatch left up to about 15 mV on the quad drive. The balance current now bypasses the loads through one transistor from the loads' common node, so both quad bases sit at the same node and only the quad's own mismatch is left. In the full sign-off run the worst sample (slow, sample 5) is now 17.7 dB down. That is still short of the project's 20 dB mute row, which is judged without mismatch, so it stays on the open list.

## Quad drive late at wake-up
The 200 ohm common drop of the quad drive first had its 1 pF decoupling capacitor to VSSA. The next full run missed vce_at_wakeup with 1.94 V in the quad, because the quad bases, and so its emitters, lagged the collectors by the RC of that node while the rail rose. The capacitor now goes to the switched rail, and the quad's largest VCE at wake-up is under 1.3 V.

## Time step too small at the start of the wakeup run
With the quad-drive change the wakeup run at slow and 2.625 V stopped 45 fs into the transient, at the source node of the input tone, after a clean operating point. The tone now starts 1 ns into the run, so the first steps begin from DC, and every corner completes. EN still rises at 5 ns and wake_ns is measured from that edge.

## Open-base diode in power-down
The diode stack that biases vcb left the middle node floating in power-down, and the powerdown bench read 148 mV on that diode's base at slow. The node now has its own clamp, and the figure is 0 mV.

## Quad drive set by the POL switch's on-resistance
At slow, 85 °C and 1.08 V the POL switch of the threshold switch, an sg13_hv_nmos with its gate on VDDD, was about 11 kohm instead of the 1.2 kohm it was sized for. The quad drive was then 124 mV with POL = 1 against 257 mV with POL = 0, and Sds21 differed by 2.5 dB between the states. POL is now shifted onto the switched rail by a cross-coupled sg13_hv stage, and an inverter on the rail drives the polarity divider through a 20 kohm resistor. The divider levels are then ratios of the rail, and the inverter's on-resistance is under 1% of the resistor it drives. The sparam bench now prints the smaller quad drive of the two states and the largest gain difference between them. In the sparam runs at every corner the drive is at least 292 mV and the states differ by at most 0.01 dB.

## Polarity delay over 1 ns with the new level shift
With the first level shifter (8 um pull-downs against 1.5 um cross-coupled pull-ups) the active bench at slow gave 1.63 ns from the POL pin to 90% of the new quad drive at 2.625 V. At -40 °C and a 1.08 V gate the pull-down barely won its fight with the pull-up, which took 1.4 ns. The pull-downs are now 20 um, the pull-ups 2 um, and the rail inverter is sized for its light load. A 6 fF capacitor across the 20 kohm step resistor speeds the divider node. The slow corner now gives 0.65 ns.

## Polarity delay took the faster edge
The active deck chose the slower of the two POL edges with `>` inside a `let`, which ngspice's control language reads as an output redirection, so the figure was always the falling edge. The comparison is now written with `gt`, and the figure rose from 0.58 to 0.66 ns at tt before the level shifter was sped up. The same trap broke the first version of the quad-drive figure in the sparam deck, which now uses `lt`.

## Gain falling when cold
Sds21 was -4.9 dB at -40 °C and -3.3 dB at 85 °C at tt. The converter's loads and match resistors were rsil, whose resistance rises by about 39% from -40 to 85 °C against the fixed 50 ohm source and load, while the tails' rsil emitter resistors made the tail currents fall by about 20% over the same range. Moving only the tail resistors to rppd made the spread larger, and moving the converter loads alone reversed it. With the tail resistors, the converter loads (Rc, Rcm) and the match resistors (R11, R12) all rppd, Sds21 at tt moved by only 0.3 dB over temperature. The converter loads were then raised from 35 to 38.5 ohm to centre the gain. Every corner and temperature now lies between -4.2 and -3.0 dB on the schematic.

## Mute depth set by the quad's area mismatch
The kit's npn13G2 mismatch model draws one area factor a device with a sigma of 10%, whatever its emitter count, so a larger quad device does not help. With the quad's mismatch switched off in a test run the worst muted sample was 61 dB down, which shows that the quad alone set the 17.9 dB figure. Each quad device now has emitter degeneration, which lowers the offset current of a given area mismatch. With 20 ohm the worst sample at tt was 23.7 dB down, and with 40 ohm 27.7 dB, but the gain at 85 °C then fell by 0.5 dB because the quad no longer switched fully. With 30 ohm, and each quad device split into two halves for the common-centroid rows, each half with its own 60 ohm emitter resistor, the worst sample is 30.4 dB down at slow and 30.9 dB at tt.

## Beta helper above 1.5 V after a short power-down
The new reenable bench (tt, 2.5 V, EN low for 0.5, 2, 7 and 52 ns during a burst) first read 2.61 V in the bias mirror's beta helper 0.6 ns after a 2 ns EN pulse. pd clamped vbias, the helper's emitter, at once, while the slow header turn-off left the switched rail and the helper's collector charged, and the wake-up kick then drove the helper. The same run gave 1.95 V in T10c and 1.88 V in T9 inside a 7 ns pulse, because their bases were discharged slowly by the clamps while the tails were off and the rail stayed up, and 1.83 V in the follower tails after the 2 ns pulse. Power-down now runs in a fixed order. EN low turns the header off (railoff) and an sg13_hv_nmos drains the rail while the tails still run, so every emitter follows its base down. pd, and with it every clamp and the IREF switch, follows only once a detector on the rail reads below about 0.5 V. A pulse shorter than that leaves the bias untouched, and any longer one wakes from the drained state. The threshold switch's two emitter clamps take railoff, because the common emitter of whichever pair has its tail off has nothing else to pull it down and read 1.0 V reverse VBE during the drain.

## Partial kick after a short power-down
With the ordered power-down the output tails read 1.43 V after the 7 ns pulse against 1.28 V after the 52 ns pulse. The kick capacitor that speeds vbias at wake-up was reset through a 4 um long device in about 25 ns, so a short power-down left it partly charged and vbias rose late. The reset device is now a minimum one that resets the kick within the pd edge, and the helper's base clamp shorts the helper's base to vbias rather than to VSSA, so the fast reset cannot reverse the helper's junction.

## Reference transistor at 1.45 V during the rail drain
At slow and 2.625 V the reference transistor read 1.45 V while the rail drained. The helper saturates there and takes IREF into its base, so the 6.5 kohm series resistor carried less current and dropped less. A diode-connected npn13G2 replaces the resistor, which holds the reference's VCE near one VBE in every state. The reenable rows then read 1.411, 1.427 and 1.378 V (tt, slow, fast at 2.625 V) with at most 0.24 V reverse VBE.

## Time step too small while the rail drains (open)
A scan of EN pulses of 4.5 to 6.5 ns, whose rises fall while the rail drains, stopped with "Timestep too small" in the beta helper at a POL edge during the drain at tt and slow (and in T9's tail once, with a trial capacitor on the helper collector). Turning the helper's self-heating off, a higher detector trip point, trtol=1 and a 5 ps step ceiling did not help. The same scan at fast completed, with 1.478 V in the output tails after a 5.75 ns pulse, so the margin there is small. The reenable bench's widths do not hit the window at any corner, and the scan is not part of it.

The stop was traced at tt and 2.625 V in a copy of the reenable deck with one EN pulse from 17.5 to 22.5 ns. The run stops at 22.5 ns, where EN at the pin starts to rise and POL has an edge. That is a breakpoint, where ngspice drops to first order and cuts the step. With the rise moved to 22.4 ns the stop moves with it, now in T9's tail. No node floats and no voltage jumps up to the stop. At that moment the rail has drained to 1.11 V and pd is still low, so IREF still reaches the helper's base. The helper runs with 0.93 V VBE and 0.91 V forward VBC (15 mV VCE), and most of its base current leaves through the collector junction. T9's tail, the core tails and the output tails are saturated too, with 0.64 to 0.88 V forward VBC. By the kit's VBIC parameters the helper's forward and reverse transport currents are then each near 20 mA, ten times its IKF, and cancel to about 60 uA at the terminals. From the breakpoint on, Newton's iteration fails at every step down to 1e-23 s. The failure is thus numerical, but the circuit provokes it, because the bias stays on while the collectors fall and drives the helper and the tails deep into saturation.

Three attempts were made to let the scan cover the window:

1. Simulator settings in the copy of the deck, each on its own: trapezoidal integration, itl4=100, abstol=1e-10, gmin=1e-10 and bypass=0. Every run stopped at 22.5 ns, in the helper or in T9's tail.
2. In the same copy, a diode-connected npn13G2 from the helper's base to its collector, which holds the helper's VBC near one diode drop. The run stopped at 22.5 ns in T9's tail, which is saturated in the same way.
3. The IREF switch driven by railoff instead of pd, so that IREF is removed as the header turns off and the bias falls with the rail. Every width from 4.5 to 6.5 ns in steps of 0.25 ns then completed at tt, slow and fast, but both rows fail in the window (table below). The output tails reach 1.611 V after pulses of 5.5 to 6 ns. The header restores the rail within 0.3 ns while the bias is still rising, so the core's loads drop little, and OUTP and OUTN stand one VBE under the rail while the output tails already conduct. T9 reaches 0.520 V reverse VBE, against 0.22 to 0.28 V with the unchanged mirror, because it loses its tail current while its base is still up and the input capacitor holds its emitter. With the bench's own four widths this variant met the rows (1.446 and 1.398 V, 0.449 and 0.478 V reverse VBE at slow and fast).

The third change was withdrawn, so the bias mirror is unchanged and the bench keeps its four widths. A fix must keep the tails biased while the rail is high and still keep the helper and the tails out of deep saturation below about 1.2 V.

| EN low (ns) | tt VCE (V) | slow VCE (V) | fast VCE (V) | tt reverse VBE (V) | slow reverse VBE (V) | fast reverse VBE (V) |
|---|---|---|---|---|---|---|
| 4.5 | 1.450 | 1.426 | 1.446 | – | – | – |
| 4.75 | 1.451 | 1.436 | 1.475 | – | – | – |
| 5 | 1.453 | 1.458 | 1.478 | 0.105 | 0.126 | 0.043 |
| 5.25 | 1.478 | 1.498 | 1.476 | 0.258 | 0.266 | 0.223 |
| 5.5 | 1.521 | 1.540 | 1.505 | 0.364 | 0.356 | 0.356 |
| 5.75 | 1.572 | 1.576 | 1.555 | 0.434 | 0.414 | 0.444 |
| 6 | 1.520 | 1.478 | 1.611 | 0.461 | 0.431 | 0.502 |
| 6.25 | 1.468 | 1.456 | 1.488 | 0.464 | 0.520 | 0.502 |
| 6.5 | 1.445 | 1.450 | 1.436 | 0.456 | 0.502 | 0.496 |

The figures are the stress script's, over 17 to 45 ns at 2.625 V. A dash marks a width at which no junction was reversed.

## Layout of gilbert_core: pd shorted to vssa
The first extraction of `layout/gilbert_core.py` reported the ports pd and vssa shorted. Each clamp's source came down on Metal2 to a vssa line below the clamps and crossed the Metal2 pd line on its way. The sources now rise to a vssa line above the clamps, and the pd line stays below.

## Layout of gilbert_core: lower-pair collectors shorted to the emitters
The next extraction merged c5 with e5 and c6 with e6. The Metal4 leads from C1 to the e5 and e6 risers crossed the Metal4 c5 and c6 risers, and the clamp drains' Metal3 hops crossed each other. The C1 leads are now on Metal3, and the hop of the clamp nearer the risers runs below the other one.

## Layout of gilbert_core: b5 shorted to vbl through Rbp
The b5 lead ran on Metal3 up past Rbp's vbl head, whose via stack reached Metal3. b5 now leaves from Rbp's upper head and vbl from its lower head, on Metal4, and Rbn is drawn the same way.

## Layout of gilbert_core: first DRC run
The kit's deck found six kinds of error in the first clean extraction:

1. EXTB.b, 0.29 um between the EXTBlock of RLc and of RLp and RLn. RLc was moved up by 0.1 um.
2. M3.c1 and V3.c1, Metal3 wires that ended at the centre of their via. Every wire now runs 0.3 to 0.4 um past its last via.
3. M2.b in Qm, where the base lead touched the emitter's Metal2. The base via was moved 0.7 um aside, as in the row devices.
4. V1.b, Via1 cuts 0.21 um apart on the resistor heads, and an added emitter cut in Qm beside the PCell's own. The cuts are now 0.26 um apart, and Qm uses only the PCell's emitter cuts.
5. Pin.f, label boxes of the emitter nets off their Metal2. The labels now sit on the emitter leads.

## Layout of gilbert_core: extracted devices without names
With the lower pair split into halves XQ5a to XQ6b for an interdigitated row, the extraction named those four and the eight dummies X31 and so on, because parallel devices cannot be told apart. The npn13G2 probe lists need the names, so the stress benches would have failed. The lower pair is kept as the two Nx=2 devices XQ5 and XQ6, placed side by side in mirror image, and only the tails are split and interdigitated (their halves have their own emitter nets). `tools/npn_probes.py` now leaves out a device whose collector, base and emitter are on one net, which only a dummy has.

## core_gain bench without a value
The first core_gain run swept one frequency, and `meas ... find at=6e9` failed with "out of interval". The sweep now has three points from 5 to 7 GHz.

## First DRC run of the drawn threshold switch
The first `signoff run signoff/threshold_switch.toml --only drc` on the drawn switch found six rules broken. The substrate ties beside the row dummies left a 0.02 um gap to the npn13G2 pSD (pSD.b), so the ties were first moved into the dummies' pSD and later dropped, because the ties beside the clamps are within the latch-up distance of every device in the row. Via pads of 0.3 um standing alone on Metal2 and Metal3 were under the 0.144 um2 minimum area (M2.d, M3.d) and are 0.4 um where a via stack has no wire. Two Via1 on the emitter resistor heads and two Via2 on the emitter drops were 0.21 and 0.11 um apart (V1.b, V2.b) and were spread to 0.26 um. The TopMetal1 lead of the 2 um Cc started at the middle of its 1.26 um plate, which left a narrow TopMetal1 tongue (TM1.a), so the lead now covers the whole plate. The next run was clean.

## Row dummies missing from the extracted netlist
An npn13G2 drawn as one device keeps its instance name in the extracted netlist, which the probe lists rely on. LVS drops shorted dummies before matching, though, so the two row dummies came out as X38 and X39, and a probe list with xqd1 and xqd2 would have named devices that the extracted netlist does not hold. `tools/npn_probes.py` now leaves out any npn13G2 whose collector, base and emitter share one net, because such a device carries no current and no voltage.

## Supplies shorted by the layout script
After the supply risers were moved over the row ends, `signoff extract` reported vsw and vddd shorted. A loop over the dummies reused the name of the left block edge, so the vddd track of the logic ran to the right end of the row on top of the vsw track. The script's own check of the drawn wiring had flagged the overlap first. The edge has its own name now, and the script exits non-zero whenever its wiring check finds two nets overlapping or closer than their spacing rule.

## Quad drive and gain falling hot at the passives crossing
The first crossings run gave 241 mV of quad drive and -6.94 dB of Sds21 at 85 °C with ss transistors and bcs resistors (passives_low). The low sheet resistance lowers both the quad-drive loads and the reference drop that sets the threshold switch's tails, and hot the degenerated quad then no longer switched fully, which cost 1.1 dB. The threshold tails' emitter resistors were shortened so that each tail runs 0.85 instead of 0.72 mA. The same crossing then gave 265 mV and -6.30 dB, and the slow corner at 85 °C moved from -4.35 to -3.95 dB. The remaining miss follows the converter's load resistors against the fixed 50 ohm source and load, and is listed in `signoff/pending`.

## Gain following the resistor and transistor corners
At the passives_low crossing (ss transistors, HBT wcs, bcs resistors and capacitors, 2.5 V) the sparam bench gave -5.63, -5.60 and -6.30 dB at -40, 27 and 85 °C, and passives_high gave up to -1.27 dB, against -3.36 dB at tt and 27 °C. Copies of the sparam deck with the kit's corner libraries mixed split the loss at 85 °C against -3.57 dB at tt: the resistor and capacitor corner alone gave -4.73 dB, the transistor corner alone -4.79 dB, and both -6.30 dB. Of the transistor part, 0.03 dB came from the MOS corner and 1.2 dB from the HBT corner. A current pulled from qn to raise the quad drive from 301 to 393 mV brought ss transistors at typical resistors back to -4.44 dB, so 0.37 dB was the degenerated quad switching incompletely. The rest is the HBT corner's emitter resistance (1.27 times typical) and current gain, which cost 0.3 dB in the converter, 0.4 dB in the core and 0.2 dB in the output followers at 6.4 GHz.

There were three causes:

1. The threshold tails take their current from IREF across the bias mirror's rppd emitter resistor less the tail's VBE offset, its emitter resistance and the drop of its base current in the 20 kohm feed. At passives_low and 85 °C that left 0.68 instead of 0.85 mA, and with low-sheet loads the drive was 265 mV. Each quad half has 60 ohm outside and about 36 ohm inside its emitter when hot at HBT wcs, so it needs about 0.4 V to switch fully.
2. The converter turns the input current, set by the 50 ohm source and its own input resistance, into a voltage in its rppd loads. Only the sheet part of R11 followed the loads, while the devices' emitter resistance and re did not.
3. The lower pair's emitter resistance (about 14 ohm a side at two emitters) does not follow the rsil degeneration, which cost most when cold, where rsil is lowest.

The quad-drive loads are now 690 ohm (the same length, a narrower body), which gives 393 mV at passives_low and 85 °C and 566 mV at tt. T9 and T10 have 8 emitters each, and R11 and R12 were raised to 33 ohm to keep the input match. T9's tail now comes from its own replica fed from the switched rail through rppd, as T10's does, and T10's replica resistor is rppd, so both branch currents follow the loads' sheet resistance. The lower pair has 4 emitters a side and Rdeg was raised from 173 to 190 ohm, and the converter loads were lowered to 37.3 ohm, which centres Sds21 at -3.49 dB at 6.5 GHz at tt. The passives crossings now read -5.06, -5.25 and -5.61 dB at passives_low and at most -1.67 dB at passives_high, all with the drawn blocks extracted. The repeat of the split at 85 °C gives -4.54 dB for ss transistors alone and -4.69 dB for the resistor corner alone, against -3.70 dB at tt.

What is left at passives_low and 85 °C is mostly the fall of gain hot, which tt shows too (-3.49 dB at 27 °C and -3.79 dB at 85 °C at 6.5 GHz): the re of the converter's and the followers' devices rises with temperature at constant current. The 0.5 dB margin that was aimed for is not reached there (0.39 dB).

The first try lengthened the quad-drive loads to 4.9 um at 2 um width. The extracted switch then read -1.8 mV of quad drive at tt, although the layout script reported no wiring problem, so the longer bodies had joined qp or qn to another net above them. The loads were drawn again at the old length with a 1.34 um body, which LVS matches.

## No power-down operating point in the wakeup bench at two crossings
At the slow_hot_high crossing, and at fast_hot_low with 2.375 V, the wakeup bench stopped before its transient with "Transient op failed, timestep too small". Its operating point was taken in power-down, and adding the railoff node to the bench's `.nodeset` did not help. The bench now starts active like the model bench, lowers EN at 2 ns and raises it at 20 ns, and both wake_up and vce_at_wakeup are taken from that second edge. The `.nodeset` is gone. pd reaches 90% of VDDA 4.8 to 7.3 ns after EN falls over the sign-off corners and the crossings, and the rail stays within 10 mV of VSSA from 7.4 to 9.8 ns after it (tt, slow, fast and slow_hot_high), so the 18 ns of power-down leave margin. Two project rows (wakeup_rail_drained and wakeup_clamps_closed) check the rail and pd as EN rises.

As EN rises, every npn13G2 terminal is within 5 mV of the old power-down operating point at tt and slow, except the nodes that carry the input tone and the reference collector in the bias mirror. That collector floats in power-down, and the clamp edge leaves it at -23 mV at tt and -97 mV at slow, where it stays until EN rises. The DC operating point had it at 0 V. It then has further to charge, so the wake time reads slower, which is the safe side. The tone's phase at the EN edge also moved by half a period, which shifts the settling ripple near 1 dB. With the old bench the wake times were 2.297 ns at tt, 2.964 ns at slow and 1.64 ns at fast, and with the new one they are 2.225, 3.346 and 1.704 ns. A run at slow with the tone started 77 ps earlier, so that its phase at the edge matched the old bench, gave 3.279 ns, so the tone's phase accounts for about 0.07 ns and the reference collector for about 0.3 ns. vce_at_wakeup moved by at most 5 mV (1.420 to 1.421 V at slow, 2.625 V). Both crossings that failed now give figures: 2.387 ns and 1.339 V at slow_hot_high, 2.062 ns at fast_hot_low with 2.375 V and 1.341 V with 2.625 V.

## Controller: EN rose 0.75 ns before an impulse
The first run of the logic bench flagged three EN edges 750 ps before an impulse centre at the model's pin. EN rose at the first clock edge after the power-down time, and half of those edges are the ones 1.25 ns before the next impulse, which the 0.5 ns output delay moves into the 1 ns window. EN now rises only at a strobe-marked edge, like every other output edge outside a reset or a lost strobe, which costs at most one clock of wake-up.

## Controller: MUTE behind an inverter
MUTE resets to 1, and the kit's only flip-flop with a set input (sg13g2_sdfbbp_1) is marked dont_use in its Liberty, so synthesis built MUTE from a reset flip-flop and an inverter after it. The register is now an instance of sg13g2_dfrbp_1 that stores the inverse and drives MUTE from its Q_N pin, so every output leaves a register directly. The logic benches compile the kit's cell models for it.

## Controller bench crashed Icarus
The first burst bench stopped vvp with a segmentation fault before time 0. A queue passed to an automatic function (the median of the passed peaks) crashes Icarus 13 while it compiles the run. The peaks are now kept in a fixed array and sorted in place.

## Controller bench missed EN falling with MUTE
A controller that asserted MUTE and lowered EN at the same strobe edge passed the first version of the bench, because a muted impulse and a powered-down one look the same at the output. The bench now also fails an EN fall at a strobe edge that MUTE did not already hold, outside a reset or a lost strobe.

## Global density markers of the controller layout
The kit's minimal KLayout deck in the OpenROAD flow reports 15 markers on the routed controller, one for each global density rule (Activ, GatPoly, Metal1 to Metal5 and both top metals). These rules hold for a finished chip with fill, and the controller is a small part of the macro. They are left out of the violations figure and counted apart in the flow's log, while every other rule of the deck is counted.

## Model parameter reader under both simulators
The first parameter reader split each line with `$sscanf(line, "%s %f %s", ...)`, and rejected a line that left a third word. Verilator returns -1 from that call whenever the last `%s` finds nothing, so every line was rejected, while Icarus Verilog returns 2. The reader now splits the words itself and checks the number's syntax before converting it. Its first version compared characters with `"\t"` and `"\r"`, which Icarus Verilog reads as the letters t and r, so names were cut at those letters. Tab, newline and carriage return are now compared as byte codes.

## Half-step delays lost in Verilator
The tone testbench first drove the model half a step off its updates with `#0.5` under a 1 ps time unit. Verilator rounds a delay to the time unit, so its record was shifted by half a step against Icarus Verilog's and the outputs differed by 2e-4 V. The testbenches now use a 1 fs unit and wait 500 fs, and both simulators give the same record to 1e-13 V.

## One step of extra delay in the model
The first model test found the output 2.2 degrees late at 6 GHz, which is one 1 ps step. The model reads rfin once a step, and that sampling alone delays the input by a step. The delay line is now one step shorter than the fitted path delay, so the path delay must be at least 1 ps.

## Core response fitted as a doublet near 2 GHz
The core's gain rises by only 0.3 dB from 3 to 15 GHz and falls above 20 GHz, which one zero and one pole cannot follow at the C1 zero. The fit over 3 to 20 GHz therefore places the zero and the pole close together near 2 GHz (2.0 and 2.3 GHz at tt) and leaves the rest of the phase to the core's delay. The fit is within 0.05 dB and 0.4 degrees inside that band, and model_agreement holds at 0.03 dB. Below 2 GHz the model's core gain is about 1.2 dB above the circuit's, which the monocycle barely excites.

## Uneven time steps in the long record
The first `make model-record` stopped with "the record is not evenly sampled". The burst testbench wrote time with seven significant digits, which cannot hold a 2 ps step at 5 us. Time is now written with thirteen digits.

## Power-down operating point of the model bench
With the planted fault fault_circuit_model at the fast corner, the envelope run of the model bench stopped with "Transient op failed, timestep too small", because its operating point was taken in power-down, as in the wakeup bench. More nodesets did not help. The run now starts active, lowers EN at 2 ns and raises it at 14 ns, and the wake-up is timed from that second edge. The 12 ns of power-down drain the rail and close every clamp first. At tt the model's wake time after such a power-down is 2.28 ns, against 2.06 ns when the same fit starts from a power-down operating point, so the envelope may read slightly slow.

## Transistor-level controller burst too slow for CI
The first ctrl_burst deck ran 130 ns with a 2 ps largest step and a 32-cycle minimum power-down, and was stopped after 32 CPU minutes at tt without finishing. A 5 ns slice showed about 8 ms a Newton iteration against 1.6 ms for the modulator alone, so the 87 standard cells cost four times the analog netlist. A second cut with a 10 ps largest step (the output still written every 2 ps; the plain burst bench at a 10 ps step gave corr_min 0.9903 against 0.9925 at 2 ps) and a 16-cycle minimum power-down ran 89 ns and met every row, but took 10 minutes at tt and 45 minutes at slow. Slices of 12 ns at slow took 283 s with the clock stopped and 318 s with the modulator held active, so the slow corner is expensive throughout, not only in power-down. The minimum power-down time is now 4 cycles (10 ns), which a reset also loads, and the deck alone runs at ngspice's default relative tolerance of 1e-3, which took a third off a 12 ns slow slice (376 s against 574 s). Even so the 54 ns run took 14 to 22 minutes at slow, and the whole CI run 37 minutes, because the standard cells alone cost three times as much at slow as at tt. The KLU solver then cut a 20 ns run of the controller alone at slow from 170 s to 56 s, and the whole bench at slow from 22 minutes to 3.7 minutes with the same figures to four digits (corr_min 0.9894, leak_max 0.0024), so the deck now asks for KLU. KLU is kept out of the other decks, whose .noise and operating points it has not been tried on. With a wake count of 2 the first impulse after the release, 8.75 ns after EN, correlated only 0.902 at slow (0.964 at tt), because the output's DC level was still settling inside its window, although the gain was within 1 dB. The bench now uses a wake count of 4, so that impulse comes 13.75 ns after EN, and runs 54 ns.

## POL window scan hid the slower edge
The first pol_window scan moved the POL edge by 0.1 ns from one impulse to the next, and since POL toggles at every impulse, rising and falling edges took turns. Each edge was therefore seen only every 0.2 ns, and the search for the window mixed both. At tt it gave a setup of 0.41 ns from a falling edge, while a rising edge at a 0.51 ns lead left its impulse at a correlation of 0.9001, so a rising edge 0.41 ns ahead would have failed. The rising edge through the level shifter is about 0.1 ns slower than the falling one. The scan now meets every offset once with a rising and once with a falling edge (62 impulses), setup and hold are found for each edge apart, and the record gives the larger of the two.

## Thin hold slack of the routed controller
The first CI run of the flow bench gave 0.076 ns of hold slack at the fast corner with the flow's hold margin at 0.05 ns, met but thin. Raising the margin to 0.15 ns gave 0.131 ns (112 cells), and 0.25 ns gave no more (0.130 ns, now setup at slow, with 142 cells), so the margin is 0.15 ns.

## Layout of gilbert_core: leads too narrow for their current
The drawn core carried its whole load current, 5.8 mA at 85 °C, from the vsw port to RLc on a 1 um Metal2 line, which the SG13G2 Process Specification (section 2.15, Maximum Current Densities) rates at 2 mA. Every quad and tail lead had two Via1 (0.8 mA at 0.4 mA a cut) for up to 1.45 mA, each load head three Via1 for 2.9 mA, and the tracks and risers that carry a whole lower-pair current (c5, c6, e5 and e6) were 0.8 um wide (1.6 mA) for 2.9 mA. `layout/current_density.py` now measures the drawn width of each DC path and counts its cuts, and the core's script fails before it writes the GDS when a section carries more than the rule allows. Its currents are the largest collector currents of an operating point at 85 °C over tt (2.5 V), slow and fast (2.625 V) with 10% added. The leads now have two rows of Via1 on Metal1 grown from the collector bars and resistor heads, the load heads two to three columns, the vsw line is 3.45 um wide, and the wide tracks and risers are 2 um. A first version drew the wide tracks 1.6 um, exactly the rule for 2 x 1.45 mA but not for the figure with its margin, and the check failed them. The block grew from 91.6 x 118.9 to 91.6 x 127.3 um, stays DRC-clean and LVS-matched, and Sds21 moved by less than 0.02 dB at tt, slow and fast (`signoff sim signoff/biphase.toml sparam --corner tt,slow,fast --samples 0`).

The threshold switch had the same fault. Its tails run 0.86 mA at fast, 2.625 V and 85 °C (an operating point of the sparam deck at that corner), and each of its leads had two Via1 or one Via2 (0.4 to 0.8 mA), the qtop, s1 and s2 tracks were 0.4 um wide and the VSSA risers 0.4 um (0.8 mA). The switch's script now checks every path of the tail current at 0.95 mA, from the vsw track through Rqc and the loads to the pair, and from the pair through a tail to the VSSA risers. The collectors have eight Via1, every head and drop three or four cuts, the emitter strips are 1.5 um wide, the carrying tracks 0.6 um, the VSSA track under the tails 1 um with four Via3 onto each 0.6 um riser. The block grew from 33.55 x 62.90 to 34.00 x 63.00 um and signs off (`signoff run signoff/threshold_switch.toml`).

## VDDA ripple reaching the output through the converter's bias
With the converter of the gain repair the supply bench read 19.09 dB at tt, worst near 320 MHz, where the bond wires ring with the decoupling and the die's VDDA moves 1.0 V against its VSSA per volt of ripple outside the bond wire. The bench's reference mirror now has its diode and output on the VDDA pin, as the other benches' fixture places its output, and its setting current, the RF source and the load return to VSSA. The mirror on the die's VDDA had read 19.15 dB.

The probe deck `benches/blocks/supply_probe.sp` prints each node's movement against VSSA per volt of ripple (`signoff sim benches/blocks/supply_probe.toml supply_probe --corner tt`). At 300 MHz the converter's outputs differed by 0.193 V and the output by 0.110 V. In a copy of the deck with test currents injected, the core passed 0.58 of a converter differential to the output at 320 MHz, and a quad-drive differential 62 dB down, so the output followed the converter alone, although qp and qn differed by 1.1 V. With vcb, vt9 and vrep held to VSSA by ideal capacitors in another copy, the converter's differential fell to 0.5 mV. vcb moved 0.57 V through its 2.5 pF lift capacitor. Any voltage on vcb appears at T9's emitter, whose path through R11 and the input capacitor to the VSSA-referred source is the signal path itself, so the other branch can not cancel it over frequency. vcb must therefore be quiet against VSSA, and the two tails must follow the rail alike.

The repair in the converter has four parts:

1. vcb is lifted at wake-up by a 400 um sg13_hv_pmos from the switched rail whose gate lags the rail through 500 ohm and 3 pF. It conducts during the rail edge only, and in operation its gate sits on the rail. The 2.5 pF lift capacitor is gone. A clamp on pd drains the gate capacitor to VSSA in power-down, because through the rail it had left 5.67 mV on the drained rail as EN rose at the slow_hot_high crossing (`signoff sim crossings/biphase_crossings.toml wakeup --corner slow_hot_high`), against the 5 mV row. With the clamp the same run reads 1.27 mV, against 0.04 mV before the repair, and 5.153 ns of wake-up time against 2.225 ns.
2. The diode feed of vcb is split into two 1.3 kohm halves with 1 pF to VSSA between them. Without the lift capacitor the feed carried most of vcb's remaining movement (0.098 V at 300 MHz, 0.061 V with the feed removed in a test).
3. T9's tail base is fed from its replica through 0.9 kohm with 1 pF, as T10's base is through R10b and C10, so both branch currents follow the rail with the same corner. The capacitor returns to vcb, which is quiet, so the tail base rises with the lift at wake-up.
4. 2 pF on the loads' common node (cm) hold T9's and T10c's collectors back by about 0.1 ns at wake-up while the lift takes vcb up.

The threshold switch was left as drawn. Its two dividers do not divide the ripple alike (bp moves 0.76 V and vref 0.84 V at 300 MHz, 0.118 V apart), but the polarity pair is steered by 0.4 V, so the quad-drive differential comes mostly from the polarity tail following vbias (0.54 V at 300 MHz, from the bias mirror). With vbias held to VSSA in a test the quad-drive differential fell from 1.13 to 0.25 V. Either way it reaches the output about 60 dB down. Matching the dividers would need a capacitor from bp to the rail, a new device in a drawn block, for no measurable gain.

| Corner | psrr_min_db | Worst frequency | wake_ns | vce_at_wakeup (2.625 V) | wakeup_rail_drained |
|---|---|---|---|---|---|
| tt | 41.00 dB | 501 MHz | 3.923 ns | 1.340 V (T5) | 0.03 mV |
| slow | 40.07 dB | 473 MHz | 4.495 ns | 1.362 V (T5) | 0.06 mV |
| fast | 42.41 dB | 531 MHz | 3.627 ns | 1.316 V (T5) | 0.01 mV |

The supply figures come from `signoff sim signoff/biphase.toml supply --corner CORNER`, the wake-up figures from the wakeup bench in the same way. At the five crossings of `crossings/biphase_crossings.toml` the supply bench reads 40.5 to 41.7 dB. With eight fixed-seed mismatch samples (`--samples 8`) it reads 28.5 to 42.5 dB at tt, 28.9 to 40.9 dB at slow and 28.5 to 42.9 dB at fast, worst near 400 MHz. The worst sample differs by 1.3 dB between the polarity states, so part of it comes from mismatch behind the converter, whose outputs carry 0.78 V of common-mode ripple per volt at 300 MHz through their loads. That was not analysed further. The powerdown bench at tt and the reenable bench at tt and 2.625 V are met with 0.209 V reverse VBE, 1.375 V VCE and 0.354 V reverse VBE, against 0.229, 1.402 and 0.355 V before. Before the repair the wakeup bench read 2.154 and 3.336 ns, 1.345 and 1.381 V in the output tails, and 0.13 and 0.33 mV on the drained rail (tt, slow). The sparam bench at tt moved by 0.02 dB (Sds21 from -3.601 to -3.581 dB at 27 °C, lowest), and at slow and fast it reads -4.016 and -4.043 dB lowest, -3.411 and -3.269 dB highest. `signoff run signoff/crossings.toml` reads -5.578 dB worst Sds21 at passives_low, against -5.61 dB before.

Each attempt on the way was run at tt unless a corner is named:

| Change | psrr_min_db | Wake-up |
|---|---|---|
| T9's tail base through 0.9 kohm and 1 pF to VSSA, lift capacitor through an sg13_hv_nmos diode reset by 20 kohm | 31.3, 31.3 and 31.7 dB (tt, slow, fast) | 2.06 V in T9, vcb only 1.0 V as the rail reached 2.4 V, 4.4 mV on the drained rail |
| sg13_hv_nmos follower of 20 um from the rail, gate lifted by 1 pF | 34.2 dB | 2.06 V in T9, the follower too weak |
| PMOS lift of 60 um, gate through 20 kohm with 0.1 pF | 34.1 dB | 2.17 V in T9 |
| PMOS of 160 um, gate through 3 kohm with 1 pF to VSSA | 33.9 dB | 1.91 V in T9 |
| the same with the gate capacitor to pd | 33.9 dB | 1.33 V, rejected because pd stood at 0.6 V after wake-up and wakeup_clamps_closed read 11.7 mV |
| PMOS of 400 um, 500 ohm and 3 pF, diode feed filtered with 2 pF | 39.8 dB | 1.69 V in T9 |
| the same with Ccb halved | 38.0 dB | 1.497 V |
| the same with 2 pF on cm | 38.4 dB | 1.338 V |
| Ccb back at 1 pF | 40.2 dB | 1.346 V, and 3.22 mV on the drained rail at slow |
| PMOS of 200 um, 1 kohm and 1.5 pF, feed filter 1 pF (slow) | 43.8 dB | 1.448 V in T5 |
| the same with a 400 ohm gate resistor (slow) | 42.7 dB | 1.545 V, the lift ended before vcb was up, 9.1 ns wake-up |
| the same with 1 pF on cm (slow) | 44.0 dB | 1.579 V in T9 |
| the tail capacitor to VSSA instead of vcb (slow) | 36.5 dB | 1.581 V in T9 |

The 400 um PMOS with the 1 pF feed filter was kept. Its lift holds vcb near 2.0 V for about 1.5 ns before the diodes take it back, which puts T9 into saturation for that time and lengthens the wake-up time from 2.2 to 3.9 ns at tt. Note that while the rail drains, vcb stays up on its capacitors until pd closes its clamp, so the PMOS's drain junction is forward-biased into its well (the rail) by up to 0.82 V at tt and 2.625 V, about 7.8 ns after EN falls. That junction would discharge vcb into the rail for a few nanoseconds, with the well's parasitic pnp passing part of the charge to the substrate. A well on VDDA, which no terminal ever exceeds, with a VDDA port on the converter, read 3.923 and 4.494 ns, 1.354 and 1.370 V in the output tails and 0.08 and 0.13 mV on the drained rail in the wakeup bench (tt, slow), 40.9 dB in the supply bench and 0.204 V reverse VBE in the powerdown bench at tt. With the power-down latch in the bias mirror, however, every reenable deck then stopped at fast with no operating point ("Transient op failed", gmin and source stepping failed), and the same deck with the well back on the rail found one, so the well stayed on the rail and the forward-biased junction was listed in `signoff/pending` until vcb was pulled down with the rail (see the section on the lift's drain junction below).

## Power-down cut short by an EN rise
Release 0.3 let an EN rise during the rail drain turn the header back on at once, while the bias was still on and the helper and the tails were saturated, and ngspice stopped there (the section above). The bias mirror now holds every power-down to its end. EN falling sets a latch (down) that turns the header off and the drain on. pd, and with it the IREF switch and every clamp, follows once the rail is below about 0.5 V, and a timer (hold, held) then keeps the clamps closed for about 0.5 ns before EN high can clear the latch. An EN rise during the drain therefore acts only once the clamps have held, and every wake starts from the drained state. With VDDD absent both inputs of the EN shifter are low, and two weak devices (XMresta, XMrestb) rest it on the power-down side.

The reenable_sequence bench times a 1 ns EN pulse from its fall at the pin (`signoff sim signoff/biphase.toml reenable_sequence --corner tt,slow,fast`):

| Corner | Clamps closed (ns) | Clamps held (ns) | Latch cleared (ns) | Rail at the clear (mV) |
|---|---|---|---|---|
| tt | 3.78 | 4.34 | 4.51 | 65 |
| slow | 4.25 | 4.79 | 4.97 | 49 |
| fast | 3.66 | 4.21 | 4.37 | 72 |

The slow figure meets the 5 ns budget by only 0.03 ns, and it is half of the controller's minimum power-down (POWER_DOWN_CYCLES = 4 at 400 MHz, so EN stays low for at least 10 ns). The hold is short of what the clamped nodes need. In a copy of the reenable deck with one EN pulse from 15 to 35 ns, the lower pair's bases (b5, b6) stay above 100 mV until 6.2 ns after the EN fall at slow and 2.375 V, and T9's emitter behind Cin for about 15 ns, so a wake right after the clear starts from those levels. A longer hold does not fit the budget, and the remedy is stronger clamps in gilbert_core and input_converter. A pulse of 0.25 ns at the pin is too short to set the latch at tt and slow and is ignored, while at fast it starts a full power-down.

## Rail-sag detector too slow for the falling rail
The first detector that was to switch the helper off once the rail sagged (an inverter on vsw, trip near 1.45 V in a DC sweep) fired only at 0.67 V in a copy of the reenable deck with one EN pulse from 15 to 35 ns (tt, 2.625 V), 0.2 ns before pd, because the rail falls at about 2.5 V/ns while the tails still run and the detector's pmos has little overdrive near its trip. A stronger pmos with a weaker nmos (static trip near 1.85 V at 2.625 V) now fires at 1.3 to 1.45 V, and the same signal (ioff) also pulls vbias down through XMbiasoff, which lowered the output tails' largest forward base-collector voltage during the drain in that deck from 0.86 to 0.66 V (tt, 2.625 V). The core tails (0.86 V) and the helper (0.95 V) are still deep in saturation when the detector fires, because the lower pair's bases follow the rail down through their capacitors faster than the detector can act. A variant that removed IREF when the latch set (the third attempt of the section above, now with the latch) left the followers' emitters charged: 0.98 V reverse VBE in the output followers and 1.79 V collector-emitter in the output tails in the same deck at tt. The bias must stay on until the followers' emitters are down, and no earlier trip point was found that satisfies both.

## Helper driven before its rail at wake
With the latch, the first run of reenable_short at fast stopped with "Timestep too small" at 27.5 ns in the beta helper, 5 ns after a 0.25 ns EN pulse, at a POL edge during the wake. pd falls one gate after the latch clears, but the header turns on three gates later, so for about 0.4 ns IREF and the kick drove the helper's base to 1.43 V while its collector rail was still at VSSA (0.94 V forward VBC). The kick now waits for gate2 to fall (XMwake*, XMkick*), and the run completes. Holding the IREF switch open until then as well broke the operating point at fast (next section), and waiting for railoff instead read 2.2 V collector-emitter in the helper in a copy of reenable_short at fast, because the rail then rose ahead of the bias. The header's turn-on device was also reduced from 80 to 32 um, which lets the bias keep up with the rising rail and took the output tails from 1.450 to 1.402 V in the single-pulse deck at slow and 2.625 V.

## Operating point in the middle of the latch loop
With EN high, the latch, pd, the hold timer and the clear path form a loop with an odd number of inversions, so besides the active state the DC equations have a solution with every stage near its switching point (down at 1.1 V, the rail at 3 mV). After the latch devices were first enlarged (XMsetp 8 um, XMupn 12 um), the transient operating point of reenable_short landed there at tt and fast, and each run began with a power-down. Other changes made gmin and source stepping end with NaN in every node at fast, among them `.nodeset` guesses of the active state inside the cell and a driver that kept the IREF switch open until gate2 fell. In a trial with the self-heating of the mirror's three npn13G2 turned off, the same operating point converged. The latch devices are back at their first sizes, the cell has no guesses, and every change was tried on the operating points of reenable_short (tt, slow, fast), reenable_window (tt), wakeup and powerdown (fast). Only sizes that gave the active state in all of them were kept, so repeat that check after any change of this cell.

## Input transistor's emitter left charged behind Cin
In power-down T9's emitter (e9, behind the 4 pF Cin) stays near 0.26 V, because T9's tail stops with the rail before it has pulled the emitter down, and the 1 um clamp on xin discharges it through the input pin with a time constant near 16 ns. An impulse arriving then adds its own swing, and T9 read 0.486 V reverse VBE in the single-pulse deck at slow and 2.625 V with the first latch sizes. A longer header turn-off device (XMhd4p, 0.7 instead of 0.45 um) slows the rail's fall, so T9's tail runs longer, and the same deck then read 0.464 V. The remaining margin depends on the converter's clamp, which is outside the bias mirror.

## Time step too small in the helper during the drain, with the latch
The first reenable_window runs with the latch (tt and slow, 2.625 V) still stopped with "Timestep too small" in the beta helper at 97.5 ns, a POL edge 2.7 ns into the 5 ns pulse that rises near an impulse, with the rail at 1.37 V and the helper at 0.82 V forward VBC. A pmos (XMhbc) now shorts the helper's base to its collector while the latch is set, so the helper runs as a diode while the rail falls, and both runs completed. An nmos in its place, gated by down, needed 16 um to hold the junction and then read 1.464 V in the output tails at slow, because its falling gate pulled the helper's base down at wake. The pmos gate rises at wake and lifts the base instead. The helper still passes through 0.96 V forward VBC for about 0.2 ns when ioff fires, because XMbiasoff pulls vbias down faster than the 2 um XMclampb pulls the helper's base after it (single-pulse deck, slow, 2.625 V).

## Last supply ramp of the powerup bench stopped
The powerup bench (`signoff sim signoff/biphase.toml powerup --corner tt,slow,fast --samples 0`) reached the right state after all ten ramps at slow, with at most 0.0014 uA from VDDA while EN was low or VDDD absent. At tt and fast it stopped with "Timestep too small" in the reference diode at 7.03 and 7.00 us, in the last ramp, where VDDD rises over 200 ns after VDDA with EN tied to it, so the shifter and the latch clear slowly. The nine ramps before it had reached the right states at fast, with at most 0.048 uA. With more nodes saved at fast, the stop falls inside a slow flip of the EN shifter: as VDDD and EN pass 0.68 V, lsan only just overcomes the cross-coupled pull-up and XMresta, and shifta takes several nanoseconds to fall, while the rest of the mirror is still quiet in power-down. A clamp on the floating reference collector (refc) did not help. Copies of the tt run with rshunt, a smaller gmin and abstol, or trapezoidal integration stopped at the same time. With the largest time step cut from 2 to 0.2 ns the run completed, so the stop came from steps too long for the flip rather than from the circuit, and the bench now runs with 0.2 ns. All ten ramps then reach the right state at tt and fast, with at most 0.0036 and 0.048 uA (`signoff sim signoff/biphase.toml powerup --corner tt,fast --samples 0`), and the run takes about 110 s at fast instead of stopping after 31 s.

## Reference diode stopping the simulator at fast
With the repaired converter merged, reenable_short stopped at fast with "Timestep too small" at 91.2 ns in the reference diode (Xqdrop), after a short EN pulse (`signoff sim signoff/biphase.toml reenable_short --corner fast --samples 0`). In copies of that run, rshunt of 1e12 ohm stopped at the same time, 20 fF on the reference collector (refc) completed but held refc up while the helper's base was pulled down, which read about 1.0 V reverse VBE in every reenable deck, and 20 fF on the helper's base (helperb) completed. The helper's base now has a 20 fF MIM capacitor (XChelp), and every reenable, rewake, wakeup, powerdown, reenable_sequence and powerup row is met at tt, slow and fast, with 0.29 V largest reverse VBE, 1.389 V largest collector-emitter voltage and 7.9 ns longest wake after a pulse. The drain and clamp then take 4.98 ns at slow.

A 4 um clamp on xin, to drain T9's emitter behind Cin faster, left reenable_window at slow without a transient ("Timestep too small" in the helper at 102.5 ns) and was not kept.

## Power-down latch left out of the release (open)
The latch of the sections above met every reenable, rewake, wakeup, powerdown and powerup row at tt, slow and fast. The sign-off run on a clean clone (`bash .ci/run`) then found no DC operating point in the sparam bench at tt and 85 °C and in 13 of its 60 mismatch samples at fast, always in the second operating point after POL is lowered, and none in the model's converter bench at fast ("Transient op failed", gmin and source stepping failed). The latch loop has, besides the active state, a DC solution with every stage near its switching point. In copies of the failing runs, `.nodeset` of the latch nodes converged in one of two cases, a weak pull-down on the latch node and larger gmin and source step counts in none, and a DC sweep of POL down to 0 V before the operating point failed as well. The release therefore keeps the bias mirror of release 0.3 with only the resting devices of the EN shifter (XMresta, XMrestb) and the 20 fF on the helper's base. With it the sparam and model benches converge at every corner and in every sample, powerup is met at tt, slow and fast (at most 0.0485 uA), and reenable_window (tt, slow), rewake_window (slow) and reenable_long_near (slow) stop in the beta helper as in release 0.3 (`signoff sim signoff/biphase.toml BENCH --corner tt,slow,fast --samples 0`). Those rows are listed in `signoff/pending`. The latch is kept in the history of this release for the next attempt, which must give it a DC state of its own with EN high.


## One-shot hold in place of the latch (open)
The latch's second DC state came from its loop, so the next cell built the hold as an edge-triggered one-shot with no loop at all. EN's fall, taken from the fast falling edge of shiftb, fires a pulse three gates long that fills a 0.25 pF MIM timing node (tim) through a 20 µm pmos, and tim then decays through a 37 kohm rppd. The internal enable (up) is EN together with tim below the trip of an inverter, so every power-down lasts at least the hold and an EN rise during the drain waits for it. With EN steady tim rests at VSSA. The cell is in the history as commit cbe026d ("Bias mirror with a one-shot hold in place of the latch"), and the tree keeps the bias mirror of release 0.3, because the one-shot cell misses two things that the release 0.3 cell meets or that no bench covered before (below).

Three versions failed on the way:

1. tim resting at VDDA through the resistor and emptied by the pulse gave no operating point in the reenable_sequence deck at tt, slow and fast ("Transient op failed"). With tim resting at VSSA and filled by the pulse, the same deck converged.
2. The pulse taken from shifta did not fire for a 1 ns EN pulse. shifta rises through the shifter's weak 1 µm pull-up and carried the 16 µm gate of the enable's nor, so it reached only 0.99 V before EN returned. The pulse and the enable now start from shiftb, which falls through the strong nmos, through a chain of small inverters.
3. The one-shot inside the latch cell of this release (its header driver, rail-sag detector and helper short kept) left the sparam bench without an operating point in mismatch samples 12 and 14 at fast.

Which sizes converge follows no pattern that was found. Each candidate was therefore checked on the operating points of all 165 decks of a sign-off run (sparam with POL high, POL low and MUTE asserted at every corner, temperature and mismatch sample, every transient bench, the model's decks and ctrl_burst), each deck run with the candidate cell and `op` alone. The release 0.3 cell passes all 165. The one-shot added to it alone also passes, but the drain and clamp took 6.16, 6.76 and 5.93 ns (tt, slow, fast, reenable_sequence at 2.5, 2.375 and 2.625 V), which left 0.63 ns between the shortest hold (7.39 ns, fast) and the longest drain. A source follower from VDDA that lifts railoff as the enable falls, a 60 µm drain device and a 16 µm shifter brought the drain to 4.09, 4.49 and 3.94 ns and passed all 165. A faster header taper (4 and 8 µm first stage, 32 µm pull-up on gate2) failed three fast samples. A follower of 30 µm failed ctrl_burst's power-down operating point at fast, and so did an 8 µm helper short together with an 8 µm kick nor, while either of the two at 4 µm passed. A 4 µm bias-off device passed where a 6 µm one failed.

The transients then showed three faults, each repaired in turn:

| Fault | Repair |
|---|---|
| reenable_window and reenable_long_near stopped at slow at the wake (in reenable_window 9.5 ns after a 4.5 ns pulse fell), because the kick drove the helper's base to 1.1 V while the rail was still at VSSA | the kick waits for gate2 to fall (the wake nand of the latch cell) |
| reenable_short and rewake_short stopped at tt and slow at the EN rise and POL edge 4 ns after the fall, as pd closed the clamps, in the beta helper | the helper's base and collector shorted while the enable is down (4 µm pmos), and the rail-sag detector that takes the bias down once the rail falls below about 1.35 V |
| reenable_short at slow read no output before the end of the deck after a 4 ns pulse near an impulse | the deck would need 10 ns more, because each short pulse now costs the whole hold |

The kept one-shot cell (follower 50 µm) gives, in `signoff sim signoff/biphase.toml reenable_sequence reenable_long_near ctrl_burst --corner tt,slow,fast`:

| Corner | Drain and clamp (ns), 2.375 / 2.625 V | Hold (ns), 2.375 / 2.625 V | Hold after the clamps (ns), 2.375 / 2.625 V | reenable_long_near VCE, reverse VBE (V) | ctrl_burst largest muted impulse |
|---|---|---|---|---|---|
| tt | 4.74 / 4.29 | 7.95 / 8.06 | 3.21 / 3.77 | 1.372, 0.355 | 0.228 |
| slow | 4.91 / 4.46 | 8.39 / 8.69 | 3.49 / 4.24 | 1.395, 0.375 | 0.091 |
| fast | 4.78 / 4.34 | 7.43 / 7.40 | 2.65 / 3.07 | 1.361, 0.339 | 0.333 |

The shortest hold anywhere (7.40 ns, fast) exceeds the longest drain and clamp (4.91 ns, slow at 2.375 V) by 2.5 ns, and the longest hold (8.69 ns) lies within the controller's 10 ns minimum power-down. An earlier version of the same cell, before the rail-sag detector was added, drained in 5.63 ns at ss, 2.375 V and 85 °C with wcs passives and held for 7.77 ns at the same corner with bcs passives (`signoff sim crossings/biphase_crossings.toml reenable_sequence --corner slow_hot_low,passives_low_hot_low`). A whole sign-off run with the 100 µm follower (`signoff run signoff/biphase.toml` in this tree) met every reenable and rewake row of release 0.4 except reenable_long_near, which stopped at tt and slow (the reenable_double rows are below): 1.394 V and 0.411 V worst over short, window and long_gap, 12.4 ns worst wake after a pulse (tt, rewake_short), 4.59 ns worst drain and clamp (slow, 2.375 V) and 3.00 ns least hold after the clamps (fast, 2.375 V). The 50 µm follower let reenable_long_near complete at every corner.

Two faults are open, and they are why the cell is not in this release:

- The muted impulse 3.3 ns after the controller lowers EN reaches the output at 0.228 of a passed one at tt and 0.333 at fast, against a tenth in the ctrl_burst_leaked row, which the release 0.3 cell meets (0.051). The faster drain puts the steepest part of the rail's fall (about 1.5 V/ns) onto that impulse, and while the rail falls qp and qn, whose dividers follow the rail with different dynamics, differ by about 65 mV although MUTE is asserted. With the 100 µm follower the same impulse read 0.138 at tt.
- A second EN fall just as the first pulse's hold ends (reenable_double, two 1 ns pulses whose falls are 7.4, 8 or 8.4 ns apart) stops a wake that has just begun. The header has brought the rail back up while vbias is still rising, and the output tails then conduct with their collectors one VBE under the rail, at 1.77 V (tt) and 1.90 V (fast) collector-emitter, before the drain takes the rail down again. T9 reads 0.555 V reverse base-emitter voltage at tt. A fix must either let a wake that has begun run until the bias is up before the next power-down starts, with the hold counted from then, or keep the bias off whenever the enable is down and the rail is above the sag point.

The scan decks of `make reenable-scan` now reach 16 ns, and `crossings/biphase_crossings.toml` has the two hot low-supply corners (slow_hot_low and passives_low_hot_low) at which the drain and the hold must be checked once the hold is in the tree.

## Muted drive unbalanced while the rail drains (not in the tree)
With the one-shot cell, the muted impulse after the controller's EN fall leaked because the threshold switch's emitter clamp on s1 takes railoff. As the header turns off, that clamp pulls the idle polarity pair's common emitter down while MUTE holds the pair's tail off. The pair device with the higher base (Q7 or Q8, by POL) then supplies the clamp's current from qp or qn alone, and qp and qn parted by up to 69 mV while the core still ran (ctrl_burst at tt, 2.5 ns after the EN fall). The faster drain of the one-shot cell put that moment onto the impulse 3.3 ns after the EN fall.

In the attempt, qp and qn were shorted by two 40 µm sg13_hv_pmos devices, turned opposite ways so both nets carry equal junctions, whose gate (sg) is an inverter of railoff on the switched rail. The s1 clamp took its gate from c1g, which passes railoff only once sg has fallen, so the clamp never pulled s1 before the short had closed. The clamp on s2 kept railoff, because the balance device draws from the loads' common node. A first version with the short alone and the clamp still on railoff gave 0.026 (tt) and 0.039 (fast) of a passed impulse, but 0.124 at slow, where the inverter trips late against the clamp's cold threshold and the imbalance reached 44 mV. A three-stage driver for sg still gave 0.079 at slow. With the clamp waiting for the short, the one-shot cell gave 0.031 at tt and 0.0019 at slow with a 2 µm XMcgp, and 0.0024 at slow with the 1 µm device that is drawn (schematic runs of ctrl_burst). At fast both lost ctrl_burst's operating point (next section). The drawn switch grew from 34.0 x 63.0 µm to 34.0 x 75.2 µm for a band of the new devices above the vsw rail, XMcgp in a well of its own on railoff, and passed DRC, LVS and its quad-drive row (529.0 mV worst, unchanged). With the bias mirror of release 0.3 and the switch extracted, ctrl_burst's largest muted impulse fell from 0.051 to 0.0066 of a passed one (slow, `signoff sim signoff/biphase.toml ctrl_burst --corner tt,slow,fast`), and every other row of the sparam, burst, active, wakeup, powerdown and reenable benches that ran was met, while reenable_window still stopped at tt and slow and reenable_long_near now stopped at tt in the beta helper instead of at slow. But pol_delay rose from 0.914 to 0.981 ns at slow and 85 °C, against the 1 ns row, because qp and qn now carry the shorts' junctions and the Metal4 risers up to the band. In copies of that run the risers alone gave 0.941 ns and shorts of 10 µm each 0.950 ns. The short is therefore kept in the history with the cell below and is not in the tree. It needs the shorts beside the pair's collectors, on short wires, and the smallest device that holds the imbalance under the impulse's tenth.

Two DRC errors were found on the way. Stacked Via1 and Via2 pads of 0.09 µm² where a gate drop met a track at its own height broke M2.d, so the drop helper of that layout stretches its Metal2 to 0.5 µm. The 0.3 µm Metal3 pads on the Q7 and Q8 collector stacks broke M3.d and were made 0.4 µm.

The threshold switch with one tail (section "Balance tail switched on at a high VCE on a MUTE edge") removes this leak at its cause. Its tail never stops, and while MUTE is asserted the balance device has the highest base, so the tail and the clamp draw through it from qtop and not through Q7 or Q8. With the first one-shot cell (commit cbe026d) and that switch as a schematic, the largest muted impulse in ctrl_burst at tt fell from 0.228 to 0.0010 of a passed one (a copy of the tt run of `signoff sim signoff/biphase.toml ctrl_burst --corner tt`). The same pair of cells lost ctrl_burst's operating point at fast ("Transient op failed", gmin and source stepping failed, and larger step counts, a smaller gmin and rshunt did not help), and the cell with the minimum on time together with the new switch still stopped in the beta helper at slow in reenable_short, reenable_window and reenable_double (at 122.5, 162.5 and 94.65 ns, copies of their slow runs), so the stops there do not come from the switch.

## One-shot with a minimum on time (open)
The second fault of the one-shot cell, a second EN fall just as the hold ends, was repaired by a minimum on time. In that cell the old internal enable becomes the request (req, EN and a discharged tim). The request's rise fires a second one-shot (wtm, 0.1 pF MIM and a 15 kohm rppd, about 2 ns), and the internal enable falls only when the request is low and wtm has decayed, so a wake that has begun brings the rail and the bias up before a power-down may start. The hold still runs from EN's fall, so there is still no loop through the hold. With it the double-fall deck met both rows at tt, slow and fast (1.384 V and 0.382 V worst, with the hold then 8.7 to 11.7 ns and the deck's falls 8.7, 10.05 and 11.6 ns apart, schematic), against 1.94 V before. With the final 27 kohm hold and the falls 7.05, 8.1 and 9.3 ns apart it met them at tt and fast (1.388 V, 0.431 V) and stopped in the beta helper at slow, in the wake that follows the second pair (below).

Three more things were found and changed on the way:

- The three-gate fill pulse filled tim to only 2.0 V at slow, so a second EN fall during a hold, starting from a part-charged tim, held for 13.25 ns against 10.3 ns for one pulse. The pulse is five gates long and fills tim to VDDA at every corner. The hold resistor was brought down from 37 to 27 kohm, which gives holds of 7.04 to 9.44 ns and 2.88 ns at least from the clamps holding to the enable (reenable_sequence, schematic, every corner at both supply ends).
- The nor of the minimum on time made the drain 0.12 ns slower (5.03 ns at slow and 2.375 V). A 64 µm header turn-off device in place of 40 µm brought it to 4.50 ns, and a 70 µm header follower instead only to 4.86 ns. The taper's pull-up on gate3 was then raised from 24 to 32 µm for the heavier gate, which cost 0.09 ns (4.59 ns).
- With the kick's nand taken from the internal enable, which now follows the request by a gate, the kick reached the helper's base before the rail rose, and reenable_double stopped in the beta helper at slow. Holding the kick until the rail-low detector reads the rail above 0.5 V let every run complete, but the helper then conducted at 1.81 to 1.91 V collector-emitter, because the rail rose ahead of the bias, and the extra load on the detector slowed the drain to 4.96 ns. A detector of its own kept the drain at 4.50 ns but read 1.94 V and stopped at fast. The nand takes the request again.

Two faults are open, and they are why this cell is not in the release either. It is in the history with the quad-drive short above, as the commit "Bias mirror with a minimum on time after each wake and a full-fill hold, quad drive shorted in the threshold switch while the header is off":

- The sparam bench lost its operating point in six mismatch samples at fast and at slow and 27 °C with the 37 kohm hold resistor, and with the final 27 kohm in both of those decks that were tried (fast sample 1, slow at 27 °C). Taking the minimum on time's nor back to 32 µm, or the kick's nand back to the internal enable, each gave three of four of those decks an operating point. The one-shot cell of the first attempt with the faster header taper and the full-fill pulse, without the minimum on time, gave all four, but lost ctrl_burst's operating point at fast.
- At slow, reenable_short and reenable_window stopped with 'Timestep too small' in the beta helper at a wake. In a copy with the cell without the minimum on time the stop came 1.5 ns after the rail came up: while vbias charges the tail bases, the helper draws 225 µA through its 5.9 kohm collector resistor against 126 µA at rest, its collector falls to 1.19 V under a 2.10 V base, and it sits in deep saturation. The cell without the minimum on time stopped in the same way in reenable_short and reenable_double at slow. Every one of these stops came on a POL edge of its deck (72.5, 77.5, 97.5, 102.5, 107.5 and 162.5 ns), while the helper was saturated in a wake. With a collector resistor of 4 or 3 kohm in place of 5.9 kohm, reenable_short and reenable_double at slow still stopped at the same POL edges with the final cell, and reenable_window completed (it was not run with 5.9 kohm and the final cell). With POL held steady the final cell's reenable_double at slow ran past 72.5 ns and stopped at 92.35 ns, on an EN rise, in the helper again. The helper's saturation at a wake, and what an edge at the pins couples into it, are the next things to look at. A diode-connected npn13G2 in place of the collector resistor, which holds the helper's collector one VBE under the rail at any current, did not help either: with the mirror of this release, which has no hold, reenable_window at tt and slow then stopped at 72.5 ns in the helper, where EN and POL rise together 5 ns after the EN fall (against 154.75 ns at tt and 72.5 ns at slow with the resistor, `signoff sim signoff/biphase.toml reenable_window --corner tt,slow --samples 0` and copies of its runs).

## Logic supply lost or absent with EN high
With release 0.4 the EN pin drove the first input of the bias mirror's level shifter directly. In the powerup bench, with VDDA ramped up while VDDD was absent and EN held at 1.2 V by a driver on a supply of its own, that input flipped the shifter against the resting devices, and the macro came up active with 24.5 mA at tt and 26.5 mA at fast. When VDDD fell in 10 ns while EN stayed high, both shifter inputs fell and the cross-coupled shifter simply held, so the macro stayed active with MUTE and POL undefined (ramps 11 and 12 of the present powerup deck with the release 0.4 mirror, `signoff sim signoff/biphase.toml powerup --corner tt,fast --samples 0`). The same bench also showed that the resting devices, under 1 µA each, flipped the shifter so slowly when VDDD fell with EN that the rail drained, came back up for about 1 ns and drained again, and the beta helper conducted at 2.40 V collector-emitter on the way (ramp 4, tt).

EN now reaches both shifter inputs through two inverters on VDDD (ena and enb), so a pin held high without VDDD reaches neither, and a long nmos on VDDA (XMenar) takes ena to VSSA once VDDD is below the pmos threshold. The resting devices are about ten times stronger (2 and 4 µm long instead of 20 and 40 µm). They conduct only while the macro is active, so they add nothing to the power-down current. The same bench then reached the right state after all thirteen ramps at tt, slow and fast (`signoff sim signoff/biphase.toml powerup --corner tt,slow,fast --samples 0`), with 0.041 µA at most from VDDA while EN was low or VDDD absent, and went from VDDD at half its level to a drained rail with the clamps closed in 10.9, 9.0 and 12.3 ns. With the threshold switch and the shifter input of this tree, the clean-clone CI run named in the README read 10.6, 8.8 and 12.0 ns, with 1.400 V and 0.288 V at worst over every ramp (fast).

The two gates and the stronger pull-up on shifta delayed the header's turn-on at an EN rise, and an EN rise during the drain then found the rail further down. reenable_short at slow and 2.625 V read 1.695 V in the converter's cascode (XQ10c) 2.5 ns after the 4 ns pulse rose in the gap, against 1.355 V with the release 0.4 mirror, and each change alone gave 1.51 and 1.58 V (copies of the slow run of `signoff sim signoff/biphase.toml reenable_short --corner tt,slow,fast --samples 0`). Twice the width in the ena inverter and a 16 µm shifter input (XMlsan) restored the turn-on, and the same run then read 1.347 V, but ctrl_burst then lost its operating point at fast ("Transient op failed", in the reference diode). With a 12 µm input it converged at tt, slow and fast, and the run read 1.431 V. Without a hold, the stress of an EN rise during the drain depends on how far the drain has gone when the header turns back on, so any change of the enable path's delay needs this deck.

Both supplies collapsing together while the macro is active left OUTP and OUTN at 0.76 V over grounded follower bases (reverse VBE 0.58 V at tt, 0.76 V at fast, at 6.3 µs in the same bench), because the output clamps need pd, which is gone with VDDA. A 52.5 kohm rppd bleed on each output takes them down and costs 30 µA each while active. The balance device of the threshold switch then read 0.67 V reverse VBE at fast in the same ramp, because its emitter node s2 is left floating while the macro is active and unmuted.

## Balance tail switched on at a high VCE on a MUTE edge
The mute bench (`signoff sim signoff/biphase.toml mute --corner tt,slow,fast`, MUTE asserted and released during a burst at 2.625 V) first read 1.728 V at tt, 1.613 V at slow and 1.848 V at fast in the threshold switch's balance tail (Qtb), 0.4 to 0.6 ns after MUTE rose. MUTE then picked one of two tails, and the tail that was off left its collector node floating. s2, the balance device's emitter, floated up toward vref while unmuted, and s1 did the same under the pair while muted. The tail that turned on conducted before its node came down. Even at its settled level a tail at 50 µA sits at the higher base less about 0.8 V, which is about 1.6 V at fast with the pair's bases at 0.935 and 0.85 of the rail.

The balance device now shares the pair's tail, which is never switched, so s1 always carries the tail current and follows the highest of the three bases. The balance base is fed from qtop through Rf (10 kohm), which puts it above both pair bases while muted. Otherwise XMm (an 8 µm sg13_hv_nmos on muteb) pulls it to about half of qtop through Rd (10 kohm), which is below both pair bases and within 0.5 V of s1. Because qtop sits about 0.19 V under the rail, both dividers were moved down (bp at 0.825 or 0.655 of vsw, vref at 0.74), so the muted base clears the higher pair base by about 0.25 V. The pair's bases are then about 0.3 V lower, which also brings Q7 and Q8 out of the heavy saturation they ran in (up to 0.6 V forward VBC). Crt went from 0.58 to 0.28 pF to keep the reference divider compensated at its new ratio with the 0.1 pF Cr. A lost VDDD lowers muteb, which now mutes the switch without switching any tail.

In the layout the balance tail, its emitter resistor, both tail switches and the s2 clamp are gone. Rf and Rd close the resistor bank, XMm stands right of the tail, qtop comes down to the bank on a Metal4 riser beside the frame, and the block stays 34.0 x 63.0 µm. The first LVS run failed on Cr and Crt, because the schematic had a 0.18 pF Cr whose plate would reach the vref island of the capacitor leads. Cr keeps its 8 µm plate, and Crt is sized against it. The first DRC run failed on the 5 nm grid, because the new resistor lengths taken from the sheet resistance (9.848, 9.039 and 6.407 µm) were not multiples of 5 nm. They are now 9.85, 9.04 and 6.405 µm.

Two devices now carry the largest collector-emitter voltage, both at low current with their collector near qtop and their emitter at vref less a small VBE. The balance device reads 1.387 V at slow on the mute bench as MUTE is released 0.25 ns before an impulse, and Q8 reads 1.401 V at slow and 2.625 V in the wakeup bench, where Q5 of the core set 1.380 V before (`signoff sim signoff/biphase.toml wakeup --corner tt,slow,fast`). Both dividers 0.025 of vsw higher (bp at 0.85 or 0.68, vref at 0.765) would lower both by about 0.06 V, but the nominal mute depth at tt and 85 °C then rose from -55.7 to -39.5 dB (`signoff sim signoff/biphase.toml sparam --corner tt,fast --schematic --samples 0`, 2.5 V). At 0.85 mA the balance device's series resistances take about 40 mV off the margin between the bases, so the step from qtop to the higher pair base was kept.

In ctrl_burst at tt the largest muted impulse fell from 0.0112 to 0.0046 of a passed one (`signoff sim signoff/biphase.toml ctrl_burst --corner tt`). With `tools/npn_stress.py` run on a copy of that deck that writes its rawfile, the largest VCE over the run fell from 1.475 V, in the polarity tail at the MUTE release, to 1.317 V in the core at wake-up.

reenable_long_near and rewake_window, which stopped with 'Timestep too small' in the beta helper at slow, now complete at every corner, with 1.421 V, 0.380 V reverse VBE and a 2.24 ns wake at worst (slow, `signoff sim signoff/biphase.toml reenable_long_near --corner tt,slow,fast` and the same for rewake_window). reenable_window still stops in the beta helper at tt and slow.

| Figure | Before | After |
|---|---|---|
| vce_at_mute, tt / slow / fast (V) | 1.728 / 1.613 / 1.848 | 1.332 / 1.387 / 1.348 |
| veb_at_mute, tt / slow / fast (V) | -0.012 / -0.037 / 0.019 | 0.025 / -0.045 / 0.072 |
| mute_depth, worst of 60 samples (dB) | -28.29 (slow, sample 6) | -28.30 (slow, sample 6) |
| quad_drive_min_mv, whole modulator (mV) | 469.9 (slow, 85 °C) | 473.6 (slow, 85 °C) |
| quad_drive_min_mv, drawn block (mV) | 529.0 | 525.3 |
| pol_delay, slow at 85 / -40 °C (ns) | 0.911 / 0.809 | 0.865 / 0.790 |
| pol_delay, fast at 85 / -40 °C (ns) | 0.527 / 0.438 | 0.506 / 0.430 |
| vce_at_wakeup, slow at 2.625 V (V) | 1.380 (core Q5) | 1.401 (switch Q8) |

The figures come from the extracted switch in `signoff sim signoff/biphase.toml mute --corner tt,slow,fast`, `signoff sim signoff/biphase.toml sparam --corner tt,slow,fast` (with its 20 mismatch samples a corner), `signoff sim signoff/biphase.toml active --corner tt,slow,fast`, the wakeup run above and `signoff run signoff/threshold_switch.toml`.

## Lift's drain junction forward-biased while the rail drains
The junction figure of `tools/mos_junction.py` (junction_forward_max_v) read 0.812, 0.894 and 0.724 V in the powerdown bench at tt, slow and fast, and 0.915 V at slow and 2.625 V, each in the drain of the converter's lift (XMlift) about 6 ns after EN fell (`signoff sim signoff/biphase.toml powerdown --corner tt,slow,fast -j 2`). vcb held its charge on Ccb and Ct9 at 1.45 V while the rail fell through 0.7 V, and only pd's clamp (XMc1) took it down afterwards.

The converter now takes railoff as a port, and three sg13_hv_nmos gated by it pull down while the header is off. 4.5 µm take vcb to VSSA, 2 µm take xin (T9's emitter behind Cin), and 8 µm take the lift's gate. vcb then stays within 0.185, 0.354 and 0.072 V of the rail at tt, slow and fast (0.249 V at slow and 2.625 V), and no MOS junction of the converter exceeds 0.354 V in the powerdown, reenable_short and reenable_long_gap benches. The lift's well stays on the rail, because with vcb following the rail neither of the lift's junctions exceeds that figure, so the VDDA port of the earlier attempt is not needed. The pull-downs moved the beta helper's stops in reenable_long_near, which has no hold to avoid them: it now stops at tt at 107.5 ns and at slow at 37.5 ns, a POL edge 2.7 ns after the first pulse's EN rise, where before only slow stopped, at 107.5 ns (`signoff sim signoff/biphase.toml reenable_long_near --corner tt,slow,fast -j 2`). reenable_window stops at tt and slow at 72.5 ns as before. The supply bench read 40.90, 39.97 and 42.32 dB against 40.88, 39.96 and 42.29 dB before (`signoff sim signoff/biphase.toml supply --corner tt,slow,fast -j 2`).

These were tried on the way, in copies of the run folders of the same `signoff sim` commands with the candidate cell, each run with `ngspice -b run.sp` in place:

- A pull-down on vcb alone raised T9's reverse VBE in the powerdown bench to 0.44 V at slow (5 µm), because xin stays up on Cin once T9's tail is off. The pull-down on xin brings it to 0.25 V.
- With 6 µm on vcb, reenable_short read 1.498 V in T10c at slow against 1.319 V before, because an EN rise during the drain then finds vcb pulled down, and the supply bench found no operating point at slow ("Transient op failed", trouble in Xqdrop).
- With 4.5 µm and no pull-down on the lift's gate, reenable_window read 1.819 V in T9 at fast against 1.338 V before. The gate follows the rail only through 500 ohm and 3 pF, so the wake 5.5 ns into the pulse found the lift off and vcb at 0.49 V. The 8 µm pull-down on the gate brought that to 1.395 V. Against the 500 ohm feed it leaves the gate at the rail until the rail falls, so the lift does not raise vcb as the drain begins.
- An nmos from vcb to the rail gated by railoff left vcb 0.62 and 0.75 V above the rail (tt, slow, 40 µm), because its gate rises above the rail only late in the fall. An inverter of the rail supplied from railoff, gating the pull-down, switched only once the rail was at 0.7 V (0.75 V left at tt). A 20 µm switch in series with about 1.5 kohm of rppd left 0.56 V at slow.

## Junctions of the threshold switch's POL shifter
Once the converter followed the rail, the largest forward MOS junction in every bench was in the POL level shifter of the threshold switch, which runs from the switched rail. Probes of pol, polb, lsa and lsb in copies of the run folders of `signoff sim signoff/biphase.toml powerdown reenable_short reenable_long_gap --corner tt,slow,fast -j 3` showed three couplings, all from the gates of the wide pull-downs (XMlsan, XMlsbn, 20 µm) into a node that nothing held at that moment:

- In power-down both shifter nodes float on the drained rail. lsa rested at 0.39 V, and the POL rise at 120 ns lifted it to 0.65 V before XMlsan turned on (XMlsap's drain against its drained well, slow). The polb fall took lsb to -0.318 V, where it stayed, because XMlsbn and XMlsbp were both off.
- While active, a POL fall takes the gate charge of XMlsan into lsa, which sits at VSSA until XMlsbn has pulled lsb down and XMlsap turns on. lsa reached -0.35 V on the POL edge and -0.47 V as lsb then fell, coupled through XMlsap's gate (XMlsan's drain, tt, 2.625 V, reenable_short at 67.75 ns). The POL rise does the same to lsb through polb, which is slower than the pin, so lsb went only to -0.26 V.
- In reenable_long_gap lsb stayed at 0.58 V while the rail drained to 0.1 V, and a POL edge then lifted it 0.567 V above the rail (XMlsbp's drain, slow, 57.75 ns).

Four small sg13_hv_nmos now hold the nodes. XMholda and XMholdb (1 µm, gate pd) hold lsa and lsb at VSSA while the header is off, so the power-down edges start from 0 V. XMfollowa (2 µm, from vsw, gate polb) lifts lsa as polb rises, and XMfollowb (2 µm, gate pol) lifts lsb as POL rises. Each follower conducts only while its node is below its gate less a threshold, so it does not fight the pull-up and draws no current once the shifter has settled. The followers also start the slow pull-up of the 2 µm pmos, and XMdrvn went from 1 to 2 µm, as wide as XMdrvp, so that ls falls earlier in the rise of lsb. The drawn block stays 34.0 x 63.0 µm with the four devices right of the logic row, lsa led on a Metal3 track 1.6 µm from lsb's, and the pd riser clear of ls.

These were tried on the way, each in a copy of the run folders above with devices added to the extracted switch and `ngspice -b run.sp` run in place:

- The holds alone met the powerdown bench (0.373 V at slow, in the converter's lift) but left lsa at -0.457 V in reenable_short at tt and slow.
- A 10 fF MIM from polb to lsa and one from pol to lsb, with the holds, kept lsa above -0.21 V, but pol_delay rose from 0.865 to 1.062 ns at slow and 85 °C. With the capacitor on lsa alone it still read 0.920 ns, because lsa then falls more slowly on the POL rise.
- Followers of 1 µm met reenable_short with 0.365 V at worst against 0.348 V with 2 µm, and 4 µm on XMfollowb gained only 7 ps of pol_delay over 2 µm.
- The first layout ran lsa beside lsb on the channel tracks for 18 µm, so lsa and lsb were coupled by 3.28 fF instead of 0.79 fF, and pol_delay read 0.969 ns at slow and 85 °C. With the coupling set back to 0.79 fF in the extracted netlist the same run read 0.899 ns. The drawn coupling is now 1.50 fF.

| Figure | Before | After |
|---|---|---|
| junction_at_powerdown, tt / slow / fast (V) | 0.559 / 0.651 / 0.472 (XMlsap's drain) | 0.369 / 0.377 / 0.319 (bias mirror's XMpd1m) |
| junction_at_reenable_short, tt / slow / fast (V) | 0.521 / 0.508 / 0.482 (XMlsan's drain) | 0.321 (XMfollowa's source) / 0.307 (converter's XMlift) / 0.320 (XMfollowa's source) |
| junction_at_reenable_long_gap, tt / slow / fast (V) | 0.520 / 0.567 (XMlsbp's drain) / 0.479 (XMlsan's drain) | 0.369 / 0.377 / 0.319 (bias mirror's XMpd1m) |
| largest junction of the switch, those three benches (V) | 0.651 | 0.321 |
| pol_delay, slow at -40 / 85 °C (ns) | 0.790 / 0.865 | 0.763 / 0.839 |
| pol_delay, fast at -40 / 85 °C (ns) | 0.430 / 0.506 | 0.414 / 0.484 |
| quad_drive_min_mv, drawn block (mV) | 525.3 | 528.2 |
| quad_drive_min_mv, whole modulator (mV) | 473.5 (slow, 85 °C) | 481.4 (slow, 85 °C) |
| mute_depth without mismatch, worst corner (dB) | -48.23 (slow, 85 °C) | -48.23 (slow, 85 °C) |
| vce_at_mute, tt / slow / fast (V) | 1.328 / 1.384 / 1.347 | 1.332 / 1.383 / 1.348 |
| veb_at_mute, tt / slow / fast (V) | 0.025 / -0.045 / 0.071 | 0.027 / -0.040 / 0.073 |
| mute_depth, worst of 20 mismatch samples at slow (dB) | -26.47 (sample 8) | -26.46 (sample 8) |
| junction_at_powerup, tt / slow / fast (V) | 0.455 (XMinvn's drain) / 0.493 (XMlsap's drain) / 0.441 (XMinvn's drain) | 0.449 (XMinvn's drain) / 0.415 (bias mirror's XMlowp) / 0.437 (XMinvn's drain) |

The junction figures come from `signoff sim signoff/biphase.toml powerdown reenable_short reenable_long_gap --corner tt,slow,fast -j 3`, pol_delay from `signoff sim signoff/biphase.toml active --corner tt,slow,fast -j 3`, the sparam and mute rows from `signoff sim signoff/biphase.toml sparam mute --corner tt,slow,fast --samples 0 -j 3` the sampled mute depth from `signoff sim signoff/biphase.toml sparam --corner slow -j 3`, junction_at_powerup from `signoff sim signoff/biphase.toml powerup --corner tt,slow,fast --samples 0 -j 3`, and the drawn quad drive from `signoff run signoff/threshold_switch.toml`, all on the extracted switch after `make gds`. The figures before are from the same commands on the tree before this change. reenable_window and reenable_long_near still stop at tt and slow for the reasons in `signoff/pending`, but at fast they now read 0.326 V (the bias mirror's XMlsbn) and 0.323 V (XMfollowa's source) against 0.478 and 0.558 V in the shifter before (`signoff sim signoff/biphase.toml reenable_window reenable_long_near --corner fast -j 2`).

### muteb as VDDD falls (open)
junction_at_powerup is still missed, at tt and fast in the threshold switch. muteb, the inverter output on VDDD that drives XMm, drops 0.449, 0.355 and 0.437 V below VSSA at tt, slow and fast (XMinvn's drain, 2.625 V, where the bias mirror's XMlowp sets the row at slow with 0.415 V) when VDDD falls while the macro is active at 7.6 µs (`signoff sim signoff/biphase.toml powerup --corner tt,slow,fast --samples 0 -j 3`). With VDDD gone the inverter leaves muteb floating near 0.2 V, XMm is off, and bd sits at qtop. As the rail drains, bd falls from 2.3 V to VSSA within about 3 ns and pulls muteb down through XMm's gate. A hold from muteb to VSSA on pd alone would fight XMinvp in power-down whenever VDDD is up and MUTE is low, so it must come with an hv pmos on pd in series with XMinvp, which makes the inverter a NOR of MUTE and pd. That change was not made here. Before this change the same bench read 0.455, 0.363 and 0.441 V in muteb.
