* enable pulse scan, deck 10 of 16
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low
* 9.25 ns from 23.25 ns, rising in the gap
* 9.25 ns from 50.5 ns, rising 0.25 ns before an impulse
* 9.5 ns from 78 ns, rising in the gap
* 9.5 ns from 105.25 ns, rising 0.25 ns before an impulse
* 9.75 ns from 132.75 ns, rising in the gap
* 9.75 ns from 160 ns, rising 0.25 ns before an impulse
* 10 ns from 187.5 ns, rising in the gap
* 10 ns from 219.75 ns, rising 0.25 ns before an impulse
Ven en_in 0 pwl(0 {vddd}
+ 23.25n {vddd} 23.3n 0 32.5n 0 32.55n {vddd}
+ 50.5n {vddd} 50.55n 0 59.75n 0 59.8n {vddd}
+ 78n {vddd} 78.05n 0 87.5n 0 87.55n {vddd}
+ 105.25n {vddd} 105.3n 0 114.75n 0 114.8n {vddd}
+ 132.75n {vddd} 132.8n 0 142.5n 0 142.55n {vddd}
+ 160n {vddd} 160.05n 0 169.75n 0 169.8n {vddd}
+ 187.5n {vddd} 187.55n 0 197.5n 0 197.55n {vddd}
+ 219.75n {vddd} 219.8n 0 229.75n 0 229.8n {vddd})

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
tran 2p 248n 0 10p
write reenable_scan_10.raw
.endc
.end
