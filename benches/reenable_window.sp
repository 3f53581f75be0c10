* enable pulses that rise while the rail drains, during an impulse burst
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc
.include benches/include/mos_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low for 4.5, 5 and 5.5 ns
* 4.5 ns from 23 ns, rising in the gap
* 4.5 ns from 45.25 ns, rising 0.25 ns before an impulse
* 5 ns from 67.5 ns, rising in the gap
* 5 ns from 94.75 ns, rising 0.25 ns before an impulse
* 5.5 ns from 122 ns, rising in the gap
* 5.5 ns from 149.25 ns, rising 0.25 ns before an impulse
Ven en_in 0 pwl(0 {vddd}
+ 23n {vddd} 23.05n 0 27.5n 0 27.55n {vddd}
+ 45.25n {vddd} 45.3n 0 49.75n 0 49.8n {vddd}
+ 67.5n {vddd} 67.55n 0 72.5n 0 72.55n {vddd}
+ 94.75n {vddd} 94.8n 0 99.75n 0 99.8n {vddd}
+ 122n {vddd} 122.05n 0 127.5n 0 127.55n {vddd}
+ 149.25n {vddd} 149.3n 0 154.75n 0 154.8n {vddd})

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
tran 2p 173n 0 10p
write reenable_window.raw
linearize
let outd = v(outp) - v(outn)
let vs = v(vs) - v(vssa)
let pol = v(pol)
let en = v(en)
wrdata reenable_window.txt vs outd pol en
.endc
.end
