* enable pulse scan, deck 12 of 16
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low
* 11.25 ns from 21.25 ns, rising in the gap
* 11.25 ns from 53.5 ns, rising 0.25 ns before an impulse
* 11.5 ns from 86 ns, rising in the gap
* 11.5 ns from 118.25 ns, rising 0.25 ns before an impulse
* 11.75 ns from 150.75 ns, rising in the gap
* 11.75 ns from 183 ns, rising 0.25 ns before an impulse
* 12 ns from 215.5 ns, rising in the gap
* 12 ns from 247.75 ns, rising 0.25 ns before an impulse
Ven en_in 0 pwl(0 {vddd}
+ 21.25n {vddd} 21.3n 0 32.5n 0 32.55n {vddd}
+ 53.5n {vddd} 53.55n 0 64.75n 0 64.8n {vddd}
+ 86n {vddd} 86.05n 0 97.5n 0 97.55n {vddd}
+ 118.25n {vddd} 118.3n 0 129.75n 0 129.8n {vddd}
+ 150.75n {vddd} 150.8n 0 162.5n 0 162.55n {vddd}
+ 183n {vddd} 183.05n 0 194.75n 0 194.8n {vddd}
+ 215.5n {vddd} 215.55n 0 227.5n 0 227.55n {vddd}
+ 247.75n {vddd} 247.8n 0 259.75n 0 259.8n {vddd})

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
tran 2p 278n 0 10p
write reenable_scan_12.raw
.endc
.end
