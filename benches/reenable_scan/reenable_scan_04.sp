* enable pulse scan, deck 4 of 16
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low
* 3.25 ns from 24.25 ns, rising in the gap
* 3.25 ns from 46.5 ns, rising 0.25 ns before an impulse
* 3.5 ns from 69 ns, rising in the gap
* 3.5 ns from 91.25 ns, rising 0.25 ns before an impulse
* 3.75 ns from 113.75 ns, rising in the gap
* 3.75 ns from 136 ns, rising 0.25 ns before an impulse
* 4 ns from 158.5 ns, rising in the gap
* 4 ns from 180.75 ns, rising 0.25 ns before an impulse
Ven en_in 0 pwl(0 {vddd}
+ 24.25n {vddd} 24.3n 0 27.5n 0 27.55n {vddd}
+ 46.5n {vddd} 46.55n 0 49.75n 0 49.8n {vddd}
+ 69n {vddd} 69.05n 0 72.5n 0 72.55n {vddd}
+ 91.25n {vddd} 91.3n 0 94.75n 0 94.8n {vddd}
+ 113.75n {vddd} 113.8n 0 117.5n 0 117.55n {vddd}
+ 136n {vddd} 136.05n 0 139.75n 0 139.8n {vddd}
+ 158.5n {vddd} 158.55n 0 162.5n 0 162.55n {vddd}
+ 180.75n {vddd} 180.8n 0 184.75n 0 184.8n {vddd})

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
tran 2p 203n 0 10p
write reenable_scan_04.raw
.endc
.end
