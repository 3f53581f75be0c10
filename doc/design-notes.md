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

## First DRC run of the drawn threshold switch
The first `signoff run signoff/threshold_switch.toml --only drc` on the drawn switch found six rules broken. The substrate ties beside the row dummies left a 0.02 um gap to the npn13G2 pSD (pSD.b), so the ties were first moved into the dummies' pSD and later dropped, because the ties beside the clamps are within the latch-up distance of every device in the row. Via pads of 0.3 um standing alone on Metal2 and Metal3 were under the 0.144 um2 minimum area (M2.d, M3.d) and are 0.4 um where a via stack has no wire. Two Via1 on the emitter resistor heads and two Via2 on the emitter drops were 0.21 and 0.11 um apart (V1.b, V2.b) and were spread to 0.26 um. The TopMetal1 lead of the 2 um Cc started at the middle of its 1.26 um plate, which left a narrow TopMetal1 tongue (TM1.a), so the lead now covers the whole plate. The next run was clean.

## Row dummies missing from the extracted netlist
An npn13G2 drawn as one device keeps its instance name in the extracted netlist, which the probe lists rely on. LVS drops shorted dummies before matching, though, so the two row dummies came out as X38 and X39, and a probe list with xqd1 and xqd2 would have named devices that the extracted netlist does not hold. `tools/npn_probes.py` now leaves out any npn13G2 whose collector, base and emitter share one net, because such a device carries no current and no voltage.

## Supplies shorted by the layout script
After the supply risers were moved over the row ends, `signoff extract` reported vsw and vddd shorted. A loop over the dummies reused the name of the left block edge, so the vddd track of the logic ran to the right end of the row on top of the vsw track. The script's own check of the drawn wiring had flagged the overlap first. The edge has its own name now, and the script exits non-zero whenever its wiring check finds two nets overlapping or closer than their spacing rule.
