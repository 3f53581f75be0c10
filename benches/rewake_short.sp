* wake-up after short enable pulses with a 6.5 GHz tone
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* the enable pulses of the reenable_short bench
Ven en_in 0 pwl(0 {vddd}
+ 22.25n {vddd} 22.3n 0 22.5n 0 22.55n {vddd}
+ 44.5n {vddd} 44.55n 0 44.75n 0 44.8n {vddd}
+ 64n {vddd} 64.05n 0 67.5n 0 67.55n {vddd}
+ 86.25n {vddd} 86.3n 0 89.75n 0 89.8n {vddd}
+ 108.5n {vddd} 108.55n 0 112.5n 0 112.55n {vddd}
+ 130.75n {vddd} 130.8n 0 134.75n 0 134.8n {vddd})

Vpol pol_in 0 {vddd}
Vmute mute_in 0 0
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vddd logic_driver

* -20 dBm available at 6.5 GHz, 63.2 mV peak EMF, from 1 ns so the first time steps start from DC
Vs vs vssa sin(0 63.2m 6.5g 1n)
Rs vs rfin 50
Xpad1 rfin vssa pad

* 100 ohm differential load
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.save v(vs) v(vssa) v(outp) v(outn) v(en)
.control
set wr_vecnames
set wr_singlescale
set filetype=ascii
tran 2p 153n 0 5p
linearize
let outd = v(outp) - v(outn)
let vs = v(vs) - v(vssa)
let en = v(en)
wrdata rewake_short.txt vs outd en
.endc
.end
