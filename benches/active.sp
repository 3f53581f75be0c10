* active stress, a four-impulse burst
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* polarity changes 2.5 ns after each impulse
Vpol pol_in 0 pulse({vddd} 0 7.5n 50p 50p 4.95n 10n)
Vmute mute_in 0 0
Ven en_in 0 {vddd}
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vddd logic_driver

* four Gaussian monocycles from 5 ns, 200 mV peak EMF
.param sigma=24.5p first=5n period=5n
Bvs vs vssa v = (time > first-period/2 && time < first+3.5*period) ?
+ 0.2*((time-first-period*floor((time-first)/period+0.5))/sigma)*exp(0.5-((time-first-period*floor((time-first)/period+0.5))/sigma)^2/2) : 0
Rs vs rfin 50
Xpad1 rfin vssa pad

* 100 ohm differential load
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.save v(vs) v(vssa) v(outp) v(outn) i(v.xsup.vdda) v(vdda_ext) v(pol) v(xdut.qp) v(xdut.qn)
.control
set filetype=ascii
tran 2p 25n 0 2p
write active.raw
let pdda = -i(v.xsup.vdda)*v(vdda_ext)
meas tran pavg avg pdda from=1n to=25n
let power_mw = pavg*1e3
echo "power_mw = $&power_mw"

* polarity pin to 90% of the new quad drive, both edges
let drive = v(xdut.qp) - v(xdut.qn)
meas tran polmax max v(pol)
let half = polmax/2
meas tran drive_low find drive at=10n
meas tran drive_high find drive at=15n
let low90 = 0.9*drive_low
let high90 = 0.9*drive_high
meas tran delay_fall trig v(pol) val=$&half fall=1 targ drive val=$&low90 fall=1
meas tran delay_rise trig v(pol) val=$&half rise=1 targ drive val=$&high90 rise=1
let pol_delay_ns = 1e9*(delay_fall gt delay_rise ? delay_fall : delay_rise)
echo "pol_delay_ns = $&pol_delay_ns"
.endc
.end
