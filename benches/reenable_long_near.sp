* long enable pulses rising near an impulse during an impulse burst
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc
.include benches/include/mos_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low for 12 and 52 ns
* 12 ns from 22.75 ns, rising 0.25 ns before an impulse
* 52 ns from 52.75 ns, rising 0.25 ns before an impulse
Ven en_in 0 pwl(0 {vddd}
+ 22.75n {vddd} 22.8n 0 34.75n 0 34.8n {vddd}
+ 52.75n {vddd} 52.8n 0 104.75n 0 104.8n {vddd})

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
tran 2p 123n 0 10p
write reenable_long_near.raw
linearize
let outd = v(outp) - v(outn)
let vs = v(vs) - v(vssa)
let pol = v(pol)
let en = v(en)
wrdata reenable_long_near.txt vs outd pol en
.endc
.end
