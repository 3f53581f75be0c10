* impulse burst, alternating polarity
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* control inputs, polarity changes 2.5 ns after each impulse
Vpol pol_in 0 pulse({vddd} 0 27.5n 50p 50p 4.95n 10n)
Vmute mute_in 0 0
Ven en_in 0 {vddd}
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vddd logic_driver

* 20 Gaussian monocycles from 25 ns, 5 ns apart, 200 mV peak EMF, sigma 24.5 ps
.param sigma=24.5p first=25n period=5n
Bvs vs vssa v = (time > first-period/2 && time < first+19.5*period) ?
+ 0.2*((time-first-period*floor((time-first)/period+0.5))/sigma)*exp(0.5-((time-first-period*floor((time-first)/period+0.5))/sigma)^2/2) : 0
Rs vs rfin 50
Xpad1 rfin vssa pad

* 100 ohm differential load
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.save v(vs) v(vssa) v(outp) v(outn) v(pol)
.control
set wr_vecnames
set wr_singlescale
tran 2p 125n 0 2p
linearize
let outd = v(outp) - v(outn)
let vs = v(vs) - v(vssa)
let pol = v(pol)
wrdata burst.txt vs outd pol
.endc
.end
