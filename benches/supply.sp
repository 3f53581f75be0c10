* supply rejection, VDDA ripple outside the bond wire
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice

Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* supplies and bond wires, ripple on VDDA only
Vdda vdda_ext 0 dc {vdd} ac 1
Vddd vddd_ext 0 dc {vddd}
Xw1 vdda_ext vdda bondwire
Xw2 vssa 0 bondwire
Xw3 vddd_ext vddd bondwire
Xw4 vssd 0 bondwire
Xp1 vdda vssa pad

* reference current from a mirror whose diode and output both sit on the VDDA pin
* outside the bond wire, as the other benches' fixture places its output, with
* the setting current returned to VSSA as an on-chip reference's would be
Iset diode vssa 100u
XMref diode diode vdda_ext vdda_ext sg13_hv_pmos w=10e-6 l=1e-6 ng=2 as=3e-12 ad=1.5e-12 ps=16e-6 pd=8e-6
XMout iref diode vdda_ext vdda_ext sg13_hv_pmos w=10e-6 l=1e-6 ng=2 as=3e-12 ad=1.5e-12 ps=16e-6 pd=8e-6

* control inputs, static
Vpol pol_in 0 {vddd}
Vmute mute_in 0 0
Ven en_in 0 {vddd}
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vddd logic_driver

* 50 ohm source and 100 ohm load, returned to the die's VSSA so that the
* whole die moving against the bench ground is not read as an input
Vs vs vssa dc 0
Rs vs rfin 50
Xpad1 rfin vssa pad
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.control
set wr_vecnames
set wr_singlescale

* sweep both polarity states
ac dec 40 1e6 10.6e9
let outd = v(outp) - v(outn)
alter vpol dc = 0
ac dec 40 1e6 10.6e9
let outd = v(outp) - v(outn)

* write the differential output per volt of ripple
let on_re = real(ac1.outd)
let on_im = imag(ac1.outd)
let off_re = real(outd)
let off_im = imag(outd)
wrdata supply.txt on_re on_im off_re off_im
.endc
.end
