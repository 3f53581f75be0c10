* wake-up after enable pulses that rise while the rail drains, with a 6.5 GHz tone
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* the enable pulses of the reenable_window bench
Ven en_in 0 pwl(0 {vddd}
+ 23n {vddd} 23.05n 0 27.5n 0 27.55n {vddd}
+ 45.25n {vddd} 45.3n 0 49.75n 0 49.8n {vddd}
+ 67.5n {vddd} 67.55n 0 72.5n 0 72.55n {vddd}
+ 94.75n {vddd} 94.8n 0 99.75n 0 99.8n {vddd}
+ 122n {vddd} 122.05n 0 127.5n 0 127.55n {vddd}
+ 149.25n {vddd} 149.3n 0 154.75n 0 154.8n {vddd})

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
tran 2p 173n 0 5p
linearize
let outd = v(outp) - v(outn)
let vs = v(vs) - v(vssa)
let en = v(en)
wrdata rewake_window.txt vs outd en
.endc
.end
