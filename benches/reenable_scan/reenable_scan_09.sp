* enable pulse scan, deck 9 of 16
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low
* 8.25 ns from 24.25 ns, rising in the gap
* 8.25 ns from 51.5 ns, rising 0.25 ns before an impulse
* 8.5 ns from 79 ns, rising in the gap
* 8.5 ns from 106.25 ns, rising 0.25 ns before an impulse
* 8.75 ns from 133.75 ns, rising in the gap
* 8.75 ns from 161 ns, rising 0.25 ns before an impulse
* 9 ns from 188.5 ns, rising in the gap
* 9 ns from 215.75 ns, rising 0.25 ns before an impulse
Ven en_in 0 pwl(0 {vddd}
+ 24.25n {vddd} 24.3n 0 32.5n 0 32.55n {vddd}
+ 51.5n {vddd} 51.55n 0 59.75n 0 59.8n {vddd}
+ 79n {vddd} 79.05n 0 87.5n 0 87.55n {vddd}
+ 106.25n {vddd} 106.3n 0 114.75n 0 114.8n {vddd}
+ 133.75n {vddd} 133.8n 0 142.5n 0 142.55n {vddd}
+ 161n {vddd} 161.05n 0 169.75n 0 169.8n {vddd}
+ 188.5n {vddd} 188.55n 0 197.5n 0 197.55n {vddd}
+ 215.75n {vddd} 215.8n 0 224.75n 0 224.8n {vddd})

* polarity changes 2.5 ns after each impulse
Vpol pol_in 0 pulse({vddd} 0 7.5n 50p 50p 4.95n 10n)
Vmute mute_in 0 0
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vddd logic_driver

* Gaussian monocycles from 5 ns, 5 ns apart, 200 mV peak EMF
.param sigma=24.5p first=5n period=5n
Bvs vs vssa v = (time > first-period/2) ?
+ 0.2*((time-first-period*floor((time-first)/period+0.5))/sigma)*exp(0.5-((time-first-period*floor((time-first)/period+0.5))/sigma)^2/2) : 0
Rs vs rfin 50
Xpad1 rfin vssa pad

* 100 ohm differential load
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.save v(vs) v(vssa) v(outp) v(outn) v(pol) v(en)
.control
set filetype=ascii
tran 2p 243n 0 10p
write reenable_scan_09.raw
.endc
.end
