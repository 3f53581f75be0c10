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
