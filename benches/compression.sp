* input compression at 6 GHz
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

Vpol pol_in 0 {vddd}
Vmute mute_in 0 0
Ven en_in 0 {vddd}
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vddd logic_driver

* available power steps from -25 to +5 dBm, 1 dB each 2 ns from 10 ns
.param start=10n step=2n
Bvs vs vssa v = 2*sqrt(100*1e-3*pwr(10, (-25 + min(30, max(0, floor((time-start)/step))))/10))*sin(2*pi*6e9*time)
Rs vs rfin 50
Xpad1 rfin vssa pad

* 100 ohm differential load
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.save v(vs) v(vssa) v(outp) v(outn)
.control
set wr_vecnames
set wr_singlescale
set filetype=ascii
tran 2p 72n 0 2p
write compression.raw
linearize
let outd = v(outp) - v(outn)
let vs = v(vs) - v(vssa)
wrdata compression.txt vs outd
.endc
.end
