* gilbert_core gain at 6 GHz, in place between its neighbours
.include cells/gilbert_core.spice
.include cells/input_converter.spice
.include cells/threshold_switch.spice
.include cells/output_buffer.spice
.include cells/bias_mirror.spice
.include benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source

* the modulator's blocks, with the core as the one under test
Xbias en iref vbias vsw pd railoff vdda vddd vssa bias_mirror
Xconv rfin cp cn vsw vbias pd railoff vssa input_converter
Xcore cp cn qp qn op on vsw vbias pd vssa gilbert_core
Xswitch pol mute qp qn vsw vbias railoff vddd vssa threshold_switch
Xbuf op on outp outn vsw vbias pd vssa output_buffer

* the modulator's decoupling
XCda1 vdda vssa cap_cmim w=91e-6 l=91e-6
XCda2 vdda vssa cap_cmim w=91e-6 l=91e-6
XCda3 vdda vssa cap_cmim w=91e-6 l=91e-6
XCda4 vdda vssa cap_cmim w=91e-6 l=91e-6
XCsw vsw vssa cap_cmim w=40e-6 l=40e-6
XCdd vddd vssd cap_cmim w=30e-6 l=30e-6

* wires between the blocks, as estimated in the modulator
Cw1 cp vssa 20f
Cw2 cn vssa 20f
Cw3 qp vssa 20f
Cw4 qn vssa 20f
Cw5 op vssa 20f
Cw6 on vssa 20f
Cw7 vbias vssa 20f
Cw8 pd vssa 20f

* quad steered to pass, enabled
Vpol pol_in 0 {vddd}
Vmute mute_in 0 0
Ven en_in 0 {vddd}
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vddd logic_driver

* 50 ohm source at the pin, 100 ohm differential load
Vs vs vssa dc 0 ac 1
Rs vs rfin 50
Xpad1 rfin vssa pad
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.control
ac lin 3 5e9 7e9
let core_in = v(cp) - v(cn)
let core_out = v(op) - v(on)
let core_gain = db(core_out / core_in)
meas ac core_gain_db find core_gain at=6e9
.endc
.end
