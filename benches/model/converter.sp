* input converter into the core's input, 50 ohm source with the pad
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source

* bias and switched rail from the mirror, decoupling as in the top
Xbias en iref vbias vsw pd railoff vdda vddd vssa bias_mirror
XCda1 vdda vssa cap_cmim w=91e-6 l=91e-6
XCda2 vdda vssa cap_cmim w=91e-6 l=91e-6
XCda3 vdda vssa cap_cmim w=91e-6 l=91e-6
XCda4 vdda vssa cap_cmim w=91e-6 l=91e-6
XCsw vsw vssa cap_cmim w=40e-6 l=40e-6
XCdd vddd vssd cap_cmim w=30e-6 l=30e-6

* converter under test, loaded by the core with its quad drive
Xconv rfin cp cn vsw vbias pd railoff vssa input_converter
Xcore cp cn qp qn op on vsw vbias pd vssa gilbert_core
Xswitch pol mute qp qn vsw vbias railoff vddd vssa threshold_switch

* wires between the blocks, as estimated in the top
Cw1 cp vssa 20f
Cw2 cn vssa 20f
Cw3 qp vssa 20f
Cw4 qn vssa 20f
Cw5 op vssa 20f
Cw6 on vssa 20f
Cw7 vbias vssa 20f
Cw8 pd vssa 20f
Cw9 railoff vssa 20f

* enabled, POL high, MUTE released
Ven en_in 0 {vddd}
Vpol pol_in 0 {vddd}
Vmute mute_in 0 0
Xden en_in en vddd logic_driver
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver

* 50 ohm source at the pin
Vs vs vssa dc 0 ac 1
Rs vs rfin 50
Xpad1 rfin vssa pad

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let deck_vdd = @v.xsup.vdda[dc]
echo "deck_vdd = $&deck_vdd"
ac dec 40 1e9 40e9
let emf = v(vs) - v(vssa)
let response = (v(cp) - v(cn)) / emf
let response_re = real(response)
let response_im = imag(response)
wrdata converter.txt response_re response_im
.endc
.end
