* polarity setup and hold scan around the impulse centre
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* scan of POL edge offsets, each met once by a rising and once by a falling edge
* Slot k holds one impulse at first + k*period and one POL edge at offset + floor(k/2)*step
* from its centre, so the offsets run from a 2 ns lead to a 1 ns lag. Consecutive edges stay
* at least 5 ns apart, so every impulse starts from a settled quad drive.
.param sigma=24.5p first=25n period=5n count=62 offset=-2n step=0.1n ramp=50p

* POL toggles once a slot, through the kit's buffer like any logic input
.func slot(t) {floor((t-first)/period+0.5)}
.func shift(t) {offset+step*floor(slot(t)/2)}
.func edges(t) {slot(t) + min(max((t-first-period*slot(t)-shift(t))/ramp+0.5, 0), 1)}
Bpol pol_in 0 v = {vddd}*(1-abs(edges(time)-2*floor(edges(time)/2)-1))
Vmute mute_in 0 0
Ven en_in 0 {vddd}
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vddd logic_driver

* Gaussian monocycles, 200 mV peak EMF, one a slot
Bvs vs vssa v = (time > first-period/2 && time < first+(count-0.5)*period) ?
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
tran 2p 335n 0 2p
linearize
let outd = v(outp) - v(outn)
let vs = v(vs) - v(vssa)
let pol = v(pol)
wrdata pol_window.txt vs outd pol
.endc
.end
