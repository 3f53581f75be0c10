* wake-up from power-down with a 6.5 GHz tone
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* active start, EN low from 2 to 20 ns
* The operating point is taken active because the power-down one does not converge at every crossing.
* The rail drains and every clamp closes within 10 ns of EN falling, so 18 ns of power-down leave margin.
Vpol pol_in 0 {vddd}
Vmute mute_in 0 0
Ven en_in 0 pwl(0 {vddd} 2n {vddd} 2.05n 0 20n 0 20.05n {vddd})
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vddd logic_driver

* -20 dBm available at 6.5 GHz, 63.2 mV peak EMF, from 1 ns so the first time steps start from DC
Vs vs vssa sin(0 63.2m 6.5g 1n)
Rs vs rfin 50
Xpad1 rfin vssa pad

* 100 ohm differential load
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.save v(vs) v(vssa) v(outp) v(outn) v(en) v(xdut.vsw) v(xdut.pd) v(vdda)
.control
set wr_vecnames
set wr_singlescale
set filetype=ascii
tran 2p 60n 0 2p
write wakeup.raw

* power-down state as EN rises
meas tran vsw_at_enable find v(xdut.vsw) at=20n
meas tran pd_at_enable find v(xdut.pd) at=20n
meas tran vdda_at_enable find v(vdda) at=20n
meas tran clamps_closed when v(xdut.pd)=0.9*v(vdda) rise=1
let vsw_at_enable_mv = abs(vsw_at_enable)*1000
let pd_below_vdda_mv = abs(vdda_at_enable - pd_at_enable)*1000
let clamps_closed_ns = clamps_closed*1e9 - 2
echo "vsw_at_enable_mv = $&vsw_at_enable_mv"
echo "pd_below_vdda_mv = $&pd_below_vdda_mv"
echo "clamps_closed_ns = $&clamps_closed_ns"

linearize
let outd = v(outp) - v(outn)
let vs = v(vs) - v(vssa)
let en = v(en)
wrdata wakeup.txt vs outd en
.endc
.end
