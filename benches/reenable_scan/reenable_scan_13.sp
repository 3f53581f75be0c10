* enable pulse scan, deck 13 of 16
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low
* 12.25 ns from 20.25 ns, rising in the gap
* 12.25 ns from 52.5 ns, rising 0.25 ns before an impulse
* 12.5 ns from 85 ns, rising in the gap
* 12.5 ns from 117.25 ns, rising 0.25 ns before an impulse
* 12.75 ns from 149.75 ns, rising in the gap
* 12.75 ns from 182 ns, rising 0.25 ns before an impulse
* 13 ns from 214.5 ns, rising in the gap
* 13 ns from 246.75 ns, rising 0.25 ns before an impulse
Ven en_in 0 pwl(0 {vddd}
+ 20.25n {vddd} 20.3n 0 32.5n 0 32.55n {vddd}
+ 52.5n {vddd} 52.55n 0 64.75n 0 64.8n {vddd}
+ 85n {vddd} 85.05n 0 97.5n 0 97.55n {vddd}
+ 117.25n {vddd} 117.3n 0 129.75n 0 129.8n {vddd}
+ 149.75n {vddd} 149.8n 0 162.5n 0 162.55n {vddd}
+ 182n {vddd} 182.05n 0 194.75n 0 194.8n {vddd}
+ 214.5n {vddd} 214.55n 0 227.5n 0 227.55n {vddd}
+ 246.75n {vddd} 246.8n 0 259.75n 0 259.8n {vddd})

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
write reenable_scan_13.raw
.endc
.end
