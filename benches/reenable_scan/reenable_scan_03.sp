* enable pulse scan, deck 3 of 16
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low
* 2.25 ns from 20.25 ns, rising in the gap
* 2.25 ns from 42.5 ns, rising 0.25 ns before an impulse
* 2.5 ns from 65 ns, rising in the gap
* 2.5 ns from 87.25 ns, rising 0.25 ns before an impulse
* 2.75 ns from 109.75 ns, rising in the gap
* 2.75 ns from 132 ns, rising 0.25 ns before an impulse
* 3 ns from 154.5 ns, rising in the gap
* 3 ns from 176.75 ns, rising 0.25 ns before an impulse
Ven en_in 0 pwl(0 {vddd}
+ 20.25n {vddd} 20.3n 0 22.5n 0 22.55n {vddd}
+ 42.5n {vddd} 42.55n 0 44.75n 0 44.8n {vddd}
+ 65n {vddd} 65.05n 0 67.5n 0 67.55n {vddd}
+ 87.25n {vddd} 87.3n 0 89.75n 0 89.8n {vddd}
+ 109.75n {vddd} 109.8n 0 112.5n 0 112.55n {vddd}
+ 132n {vddd} 132.05n 0 134.75n 0 134.8n {vddd}
+ 154.5n {vddd} 154.55n 0 157.5n 0 157.55n {vddd}
+ 176.75n {vddd} 176.8n 0 179.75n 0 179.8n {vddd})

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
write reenable_scan_03.raw
.endc
.end
