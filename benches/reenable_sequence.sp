* drain, clamp and hold after a short enable pulse
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* active start, EN low for 1 ns from 2 ns
* The rise comes long before the power-down ends, so the internal enable waits for the hold.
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

.save v(en) v(vddd) v(vdda) v(vssa) v(xdut.vsw) v(xdut.pd) v(xdut.xbias.up) v(xdut.xbias.tim)
.control
tran 2p 24n 0 10p

* sequence from the EN fall at the pin
meas tran en_fall when v(en)=0.5*v(vddd) fall=1
meas tran clamps_closed when v(xdut.pd)=0.9*v(vdda) rise=1
meas tran enable_up when v(xdut.xbias.up)=0.5*v(vdda) rise=1
meas tran vsw_at_enable find v(xdut.vsw) when v(xdut.xbias.up)=0.5*v(vdda) rise=1
let drain_clamp_ns = (clamps_closed - en_fall)*1e9
let hold_ns = (enable_up - en_fall)*1e9
let hold_margin_ns = (enable_up - clamps_closed)*1e9
let vsw_at_enable_mv = abs(vsw_at_enable)*1000
echo "drain_clamp_ns = $&drain_clamp_ns"
echo "hold_ns = $&hold_ns"
echo "hold_margin_ns = $&hold_margin_ns"
echo "vsw_at_enable_mv = $&vsw_at_enable_mv"
.endc
.end
