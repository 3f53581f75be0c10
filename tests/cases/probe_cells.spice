* two stages of two npn13G2 each
.subckt pair_top in out vcc gnd
XA in mid vcc gnd stage
XB mid out vcc 0 stage gain=2
XR out gnd gnd rsil w=1e-6 l=1e-6
XU out vcc gnd mystery
.ends pair_top

.subckt stage inp outp vcc vee
XQ1 vcc inp e1 vee npn13G2 Nx=2 ; follower
XQ2 outp e1 vee vee npn13G2
+ Nx = 4 $ continued
Rload vcc outp 1k
.ends stage
