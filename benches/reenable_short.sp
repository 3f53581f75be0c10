* short enable pulses during an impulse burst
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc
.include benches/include/mos_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low for 0.25, 3.5 and 4 ns
* 0.25 ns from 22.25 ns, rising in the gap
* 0.25 ns from 44.5 ns, rising 0.25 ns before an impulse
* 3.5 ns from 64 ns, rising in the gap
* 3.5 ns from 86.25 ns, rising 0.25 ns before an impulse
* 4 ns from 108.5 ns, rising in the gap
* 4 ns from 130.75 ns, rising 0.25 ns before an impulse
Ven en_in 0 pwl(0 {vddd}
+ 22.25n {vddd} 22.3n 0 22.5n 0 22.55n {vddd}
+ 44.5n {vddd} 44.55n 0 44.75n 0 44.8n {vddd}
+ 64n {vddd} 64.05n 0 67.5n 0 67.55n {vddd}
+ 86.25n {vddd} 86.3n 0 89.75n 0 89.8n {vddd}
+ 108.5n {vddd} 108.55n 0 112.5n 0 112.55n {vddd}
+ 130.75n {vddd} 130.8n 0 134.75n 0 134.8n {vddd})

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
set wr_vecnames
set wr_singlescale
set filetype=ascii
tran 2p 153n 0 10p
write reenable_short.raw
linearize
let outd = v(outp) - v(outn)
let vs = v(vs) - v(vssa)
let pol = v(pol)
let en = v(en)
wrdata reenable_short.txt vs outd pol en
.endc
.end
