* whole modulator, EN rising then falling under a 6 GHz tone
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/cells/biphase_modulator.spice
.include @ROOT@/benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* power-down start, hinted because the operating point search fails at fast without it
.nodeset v(xdut.pd)={vdd} v(xdut.vsw)=0 v(xdut.vbias)=0 v(iref)={vdd}

* EN high from 2 ns to 10 ns, POL high, MUTE released
Ven en_in 0 pwl(0 0 2n 0 2.05n {vddd} 10n {vddd} 10.05n 0)
Vpol pol_in 0 {vddd}
Vmute mute_in 0 0
Xden en_in en vddd logic_driver
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver

* -20 dBm available at 6 GHz, from 1 ns so the first steps start from DC
Vs vs vssa sin(0 63.2m 6g 1n)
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
tran 2p 18n 0 2p
linearize
let outd = v(outp) - v(outn)
let vs = v(vs) - v(vssa)
let en = v(en)
wrdata envelope.txt vs outd en
.endc
.end
