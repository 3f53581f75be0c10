* biphase modulator
.subckt biphase_modulator rfin outp outn pol mute en iref vdda vssa vddd vssd

* blocks
Xbias en iref vbias vsw pd railoff vdda vddd vssa bias_mirror
Xconv rfin cp cn vsw vbias pd railoff vssa input_converter
Xcore cp cn qp qn op on vsw vbias pd vssa gilbert_core
Xswitch pol mute qp qn vsw vbias railoff vddd vssa threshold_switch
Xbuf op on outp outn vsw vbias pd vssa output_buffer

* analog decoupling, 50 pF so the bond-wire tank rings near 500 MHz with Q below 2
XCda1 vdda vssa cap_cmim w=91e-6 l=91e-6 ; 12.4 pF each
XCda2 vdda vssa cap_cmim w=91e-6 l=91e-6 ; 12.4 pF each
XCda3 vdda vssa cap_cmim w=91e-6 l=91e-6 ; 12.4 pF each
XCda4 vdda vssa cap_cmim w=91e-6 l=91e-6 ; 12.4 pF each

* switched-rail decoupling, local to the loads
XCsw vsw vssa cap_cmim w=40e-6 l=40e-6 ; 2.4 pF, returns the loads' RF current locally

* logic decoupling
XCdd vddd vssd cap_cmim w=30e-6 l=30e-6 ; 1.4 pF for the logic edges

* wire load estimates, nets between blocks
Cw1 cp vssa 20f ; 200 um of Metal3 between blocks
Cw2 cn vssa 20f ; 200 um of Metal3 between blocks
Cw3 qp vssa 20f ; 200 um of Metal3 between blocks
Cw4 qn vssa 20f ; 200 um of Metal3 between blocks
Cw5 op vssa 20f ; 200 um of Metal3 between blocks
Cw6 on vssa 20f ; 200 um of Metal3 between blocks
Cw7 vbias vssa 20f ; 200 um of Metal3 between blocks
Cw8 pd vssa 20f ; 200 um of Metal3 between blocks
Cw9 railoff vssa 20f ; 200 um of Metal3 between blocks
.ends biphase_modulator
