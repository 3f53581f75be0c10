* enable pulse scan, deck 15 of 16
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low
* 14.25 ns from 23.25 ns, rising in the gap
* 14.25 ns from 55.5 ns, rising 0.25 ns before an impulse
* 14.5 ns from 88 ns, rising in the gap
* 14.5 ns from 120.25 ns, rising 0.25 ns before an impulse
* 14.75 ns from 152.75 ns, rising in the gap
* 14.75 ns from 185 ns, rising 0.25 ns before an impulse
* 15 ns from 217.5 ns, rising in the gap
* 15 ns from 254.75 ns, rising 0.25 ns before an impulse
Ven en_in 0 pwl(0 {vddd}
+ 23.25n {vddd} 23.3n 0 37.5n 0 37.55n {vddd}
+ 55.5n {vddd} 55.55n 0 69.75n 0 69.8n {vddd}
+ 88n {vddd} 88.05n 0 102.5n 0 102.55n {vddd}
+ 120.25n {vddd} 120.3n 0 134.75n 0 134.8n {vddd}
+ 152.75n {vddd} 152.8n 0 167.5n 0 167.55n {vddd}
+ 185n {vddd} 185.05n 0 199.75n 0 199.8n {vddd}
+ 217.5n {vddd} 217.55n 0 232.5n 0 232.55n {vddd}
+ 254.75n {vddd} 254.8n 0 269.75n 0 269.8n {vddd})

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
tran 2p 288n 0 10p
write reenable_scan_15.raw
.endc
.end
