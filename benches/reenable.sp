* enable pulses of several widths during an impulse burst
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enable low for 0.5, 2, 7 and 52 ns, each rise 2 ns before an impulse
Ven en_in 0 pwl(0 {vddd} 17.5n {vddd} 17.55n 0 18n 0 18.05n {vddd}
+ 41n {vddd} 41.05n 0 43n 0 43.05n {vddd}
+ 66n {vddd} 66.05n 0 73n 0 73.05n {vddd}
+ 96n {vddd} 96.05n 0 148n 0 148.05n {vddd})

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

* 10 ps step ceiling, about one minute a corner
tran 2p 172n 0 10p
write reenable.raw
linearize
let outd = v(outp) - v(outn)
let vs = v(vs) - v(vssa)
let pol = v(pol)
let en = v(en)
wrdata reenable.txt vs outd pol en
.endc
.end
