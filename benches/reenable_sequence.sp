* drain and clamp time after a short enable pulse
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* active start, EN low for 1 ns from 2 ns
* The rise comes long before the power-down ends, so the latch clears only once the clamps have held.
Vpol pol_in 0 {vddd}
Vmute mute_in 0 0
Ven en_in 0 pwl(0 {vddd} 2n {vddd} 2.05n 0 3n 0 3.05n {vddd})
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vddd logic_driver

* quiet input
Rs rfin vssa 50
Xpad1 rfin vssa pad

* 100 ohm differential load
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.save v(en) v(vddd) v(vdda) v(xdut.vsw) v(xdut.pd) v(xdut.xbias.down) v(xdut.xbias.held)
.control
tran 2p 20n 0 10p

* sequence from the EN fall at the pin
meas tran en_fall when v(en)=0.5*v(vddd) fall=1
meas tran clamps_closed when v(xdut.pd)=0.9*v(vdda) rise=1
meas tran clamps_held when v(xdut.xbias.held)=0.5*v(vdda) rise=1
meas tran latch_cleared when v(xdut.xbias.down)=0.5*v(vdda) fall=1
meas tran vsw_at_clear find v(xdut.vsw) when v(xdut.xbias.down)=0.5*v(vdda) fall=1
let clamps_closed_ns = (clamps_closed - en_fall)*1e9
let clamps_held_ns = (clamps_held - en_fall)*1e9
let drain_clamp_ns = (latch_cleared - en_fall)*1e9
let vsw_at_clear_mv = abs(vsw_at_clear)*1000
echo "clamps_closed_ns = $&clamps_closed_ns"
echo "clamps_held_ns = $&clamps_held_ns"
echo "drain_clamp_ns = $&drain_clamp_ns"
echo "vsw_at_clear_mv = $&vsw_at_clear_mv"
.endc
.end
