* whole modulator, Sds21 near 6 GHz with the sparam bench's ports
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/cells/biphase_modulator.spice
.include @ROOT@/benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* enabled, POL high, MUTE released
Ven en_in 0 {vddd}
Vpol pol_in 0 {vddd}
Vmute mute_in 0 0
Xden en_in en vddd logic_driver
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver

* port 1, 50 ohm at the pin
Vp1 p1 vssa dc 0 ac 1
Rp1 p1 rfin 50
Xpad1 rfin vssa pad

* port 2, 100 ohm across the pins
Rp2 outp p2 100
Vp2 p2 outn dc 0 ac 0
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let deck_vdd = @v.xsup.vdda[dc]
echo "deck_vdd = $&deck_vdd"
ac lin 21 5e9 7e9
let sds21 = sqrt(2) * (v(outp) - v(outn))
let sds21_re = real(sds21)
let sds21_im = imag(sds21)
wrdata modulator_ac.txt sds21_re sds21_im
.endc
.end
