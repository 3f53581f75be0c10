* biphase modulator
.subckt biphase_modulator rfin outp outn pol mute en iref vdda vssa vddd vssd

* blocks
Xbias en iref vbias vsw pd vdda vddd vssa bias_mirror
Xconv rfin cp cn vsw vbias pd vssa input_converter
Xcore cp cn qp qn op on vsw vbias pd vssa gilbert_core
Xswitch pol mute qp qn vsw vbias pd vddd vssa threshold_switch
Xbuf op on outp outn vsw vbias pd vssa output_buffer

* analog decoupling, 50 pF so the bond-wire tank rings near 500 MHz with Q below 2
XCda1 vdda vssa cap_cmim w=91e-6 l=91e-6
XCda2 vdda vssa cap_cmim w=91e-6 l=91e-6
XCda3 vdda vssa cap_cmim w=91e-6 l=91e-6
XCda4 vdda vssa cap_cmim w=91e-6 l=91e-6

* switched-rail decoupling, local to the loads
XCsw vsw vssa cap_cmim w=40e-6 l=40e-6

* logic decoupling
XCdd vddd vssd cap_cmim w=30e-6 l=30e-6

* wire load estimates, nets between blocks
Cw1 cp vssa 20f
Cw2 cn vssa 20f
Cw3 qp vssa 20f
Cw4 qn vssa 20f
Cw5 op vssa 20f
Cw6 on vssa 20f
Cw7 vbias vssa 20f
Cw8 pd vssa 20f
.ends biphase_modulator
