* two enable pulses a hold apart during an impulse burst
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* second EN fall as the hold of the first pulse ends
* Each pair is two 1 ns pulses whose falls are 7.05, 8.1 and 9.3 ns apart, the hold at fast, tt and slow
* at 2.625 V in reenable_sequence, so the second fall reaches the request as the wake begins.
Ven en_in 0 pwl(0 {vddd}
+ 22n {vddd} 22.05n 0 23n 0 23.05n {vddd}
+ 29.05n {vddd} 29.1n 0 30.1n 0 30.15n {vddd}
+ 52n {vddd} 52.05n 0 53n 0 53.05n {vddd}
+ 60.1n {vddd} 60.15n 0 61.15n 0 61.2n {vddd}
+ 82n {vddd} 82.05n 0 83n 0 83.05n {vddd}
+ 91.3n {vddd} 91.35n 0 92.35n 0 92.4n {vddd})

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
tran 2p 118n 0 10p
write reenable_double.raw
.endc
.end
