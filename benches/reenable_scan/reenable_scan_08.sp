* enable pulse scan, deck 8 of 16
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low
* 7.25 ns from 20.25 ns, rising in the gap
* 7.25 ns from 47.5 ns, rising 0.25 ns before an impulse
* 7.5 ns from 75 ns, rising in the gap
* 7.5 ns from 102.25 ns, rising 0.25 ns before an impulse
* 7.75 ns from 129.75 ns, rising in the gap
* 7.75 ns from 157 ns, rising 0.25 ns before an impulse
* 8 ns from 184.5 ns, rising in the gap
* 8 ns from 211.75 ns, rising 0.25 ns before an impulse
Ven en_in 0 pwl(0 {vddd}
+ 20.25n {vddd} 20.3n 0 27.5n 0 27.55n {vddd}
+ 47.5n {vddd} 47.55n 0 54.75n 0 54.8n {vddd}
+ 75n {vddd} 75.05n 0 82.5n 0 82.55n {vddd}
+ 102.25n {vddd} 102.3n 0 109.75n 0 109.8n {vddd}
+ 129.75n {vddd} 129.8n 0 137.5n 0 137.55n {vddd}
+ 157n {vddd} 157.05n 0 164.75n 0 164.8n {vddd}
+ 184.5n {vddd} 184.55n 0 192.5n 0 192.55n {vddd}
+ 211.75n {vddd} 211.8n 0 219.75n 0 219.8n {vddd})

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
tran 2p 238n 0 10p
write reenable_scan_08.raw
.endc
.end
