* enable pulse scan, deck 2 of 16
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low
* 1.25 ns from 21.25 ns, rising in the gap
* 1.25 ns from 43.5 ns, rising 0.25 ns before an impulse
* 1.5 ns from 66 ns, rising in the gap
* 1.5 ns from 88.25 ns, rising 0.25 ns before an impulse
* 1.75 ns from 110.75 ns, rising in the gap
* 1.75 ns from 133 ns, rising 0.25 ns before an impulse
* 2 ns from 155.5 ns, rising in the gap
* 2 ns from 177.75 ns, rising 0.25 ns before an impulse
Ven en_in 0 pwl(0 {vddd}
+ 21.25n {vddd} 21.3n 0 22.5n 0 22.55n {vddd}
+ 43.5n {vddd} 43.55n 0 44.75n 0 44.8n {vddd}
+ 66n {vddd} 66.05n 0 67.5n 0 67.55n {vddd}
+ 88.25n {vddd} 88.3n 0 89.75n 0 89.8n {vddd}
+ 110.75n {vddd} 110.8n 0 112.5n 0 112.55n {vddd}
+ 133n {vddd} 133.05n 0 134.75n 0 134.8n {vddd}
+ 155.5n {vddd} 155.55n 0 157.5n 0 157.55n {vddd}
+ 177.75n {vddd} 177.8n 0 179.75n 0 179.8n {vddd})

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
tran 2p 198n 0 10p
write reenable_scan_02.raw
.endc
.end
