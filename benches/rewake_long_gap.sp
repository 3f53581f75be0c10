* wake-up after long enable pulses rising in the gap with a 6.5 GHz tone
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* the enable pulses of the reenable_long_gap bench
Ven en_in 0 pwl(0 {vddd}
+ 20.5n {vddd} 20.55n 0 32.5n 0 32.55n {vddd}
+ 50.5n {vddd} 50.55n 0 102.5n 0 102.55n {vddd})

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
tran 2p 120n 0 5p
linearize
let outd = v(outp) - v(outn)
let vs = v(vs) - v(vssa)
let en = v(en)
wrdata rewake_long_gap.txt vs outd en
.endc
.end
