* whole modulator, EN falling then rising under a 6 GHz tone
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/cells/biphase_modulator.spice
.include @ROOT@/benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* EN low from 2 ns to 14 ns, POL high, MUTE released
* The run starts active because the operating point in power-down does not always converge.
* 12 ns of power-down drain the rail and close the clamps, so the wake-up starts from the drained state.
Ven en_in 0 pwl(0 {vddd} 2n {vddd} 2.05n 0 14n 0 14.05n {vddd})
Vpol pol_in 0 {vddd}
Vmute mute_in 0 0
Xden en_in en vddd logic_driver
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver

* -20 dBm available at 6 GHz, from 0.5 ns so the first steps start from DC
Vs vs vssa sin(0 63.2m 6g 0.5n)
Rs vs rfin 50
Xpad1 rfin vssa pad

* 100 ohm differential load
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.save v(vs) v(vssa) v(outp) v(outn) v(en)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let deck_vdd = @v.xsup.vdda[dc]
echo "deck_vdd = $&deck_vdd"
tran 2p 22n 0 2p
linearize
let outd = v(outp) - v(outn)
let vs = v(vs) - v(vssa)
let en = v(en)
wrdata envelope.txt vs outd en
.endc
.end
