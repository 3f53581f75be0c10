* enable pulse scan, deck 5 of 16
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low
* 4.25 ns from 23.25 ns, rising in the gap
* 4.25 ns from 45.5 ns, rising 0.25 ns before an impulse
* 4.5 ns from 68 ns, rising in the gap
* 4.5 ns from 90.25 ns, rising 0.25 ns before an impulse
* 4.75 ns from 112.75 ns, rising in the gap
* 4.75 ns from 135 ns, rising 0.25 ns before an impulse
* 5 ns from 157.5 ns, rising in the gap
* 5 ns from 184.75 ns, rising 0.25 ns before an impulse
Ven en_in 0 pwl(0 {vddd}
+ 23.25n {vddd} 23.3n 0 27.5n 0 27.55n {vddd}
+ 45.5n {vddd} 45.55n 0 49.75n 0 49.8n {vddd}
+ 68n {vddd} 68.05n 0 72.5n 0 72.55n {vddd}
+ 90.25n {vddd} 90.3n 0 94.75n 0 94.8n {vddd}
+ 112.75n {vddd} 112.8n 0 117.5n 0 117.55n {vddd}
+ 135n {vddd} 135.05n 0 139.75n 0 139.8n {vddd}
+ 157.5n {vddd} 157.55n 0 162.5n 0 162.55n {vddd}
+ 184.75n {vddd} 184.8n 0 189.75n 0 189.8n {vddd})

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
tran 2p 208n 0 10p
write reenable_scan_05.raw
.endc
.end
