* enable pulse scan, deck 16 of 16
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low
* 15.25 ns from 22.25 ns, rising in the gap
* 15.25 ns from 59.5 ns, rising 0.25 ns before an impulse
* 15.5 ns from 97 ns, rising in the gap
* 15.5 ns from 134.25 ns, rising 0.25 ns before an impulse
* 15.75 ns from 171.75 ns, rising in the gap
* 15.75 ns from 209 ns, rising 0.25 ns before an impulse
* 16 ns from 246.5 ns, rising in the gap
* 16 ns from 283.75 ns, rising 0.25 ns before an impulse
Ven en_in 0 pwl(0 {vddd}
+ 22.25n {vddd} 22.3n 0 37.5n 0 37.55n {vddd}
+ 59.5n {vddd} 59.55n 0 74.75n 0 74.8n {vddd}
+ 97n {vddd} 97.05n 0 112.5n 0 112.55n {vddd}
+ 134.25n {vddd} 134.3n 0 149.75n 0 149.8n {vddd}
+ 171.75n {vddd} 171.8n 0 187.5n 0 187.55n {vddd}
+ 209n {vddd} 209.05n 0 224.75n 0 224.8n {vddd}
+ 246.5n {vddd} 246.55n 0 262.5n 0 262.55n {vddd}
+ 283.75n {vddd} 283.8n 0 299.75n 0 299.8n {vddd})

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
tran 2p 318n 0 10p
write reenable_scan_16.raw
.endc
.end
