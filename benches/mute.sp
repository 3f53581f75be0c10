* mute edges during an impulse burst
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* mute asserted and released, each edge once in the gap and once 0.25 ns before an impulse
* asserted at 22.5 ns and released at 42.5 ns, in the gap with a polarity edge
* asserted at 64.75 ns and released at 84.75 ns, before the impulses at 65 and 85 ns
Vmute mute_in 0 pwl(0 0
+ 22.5n 0 22.55n {vddd} 42.5n {vddd} 42.55n 0
+ 64.75n 0 64.8n {vddd} 84.75n {vddd} 84.8n 0)

* polarity changes 2.5 ns after each impulse
Vpol pol_in 0 pulse({vddd} 0 7.5n 50p 50p 4.95n 10n)
Ven en_in 0 {vddd}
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

.save v(vs) v(vssa) v(outp) v(outn) v(pol) v(mute) v(xdut.xswitch.s1) v(xdut.xswitch.balance)
.control
set filetype=ascii
tran 2p 100n 0 10p
write mute.raw
.endc
.end
