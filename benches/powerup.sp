* supplies ramped in both orders, with EN low and high
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc
.include benches/include/mos_probes.inc

* ramped supplies behind the fixture's bond wires and pad
* VDDA first with EN low, EN high, VDDD lost while active, VDDA off; VDDD first with EN high, EN low,
* both off; VDDD first with EN low, EN high, both off; VDDA first with EN set to follow VDDD; VDDD lost
* in 10 ns while EN stays high, VDDA off and up again with VDDD absent and EN high, VDDD back
Vdda vdda_ext 0 pwl(0 0 0.1u 0 0.3u {vdd} 2.3u {vdd} 2.5u 0 3.1u 0 3.3u {vdd} 4.1u {vdd} 4.3u 0
+ 4.9u 0 5.1u {vdd} 5.9u {vdd} 6.1u 0 6.3u 0 6.5u {vdd} 8.0u {vdd} 8.2u 0 8.4u 0 8.6u {vdd})
Vddd vddd_ext 0 pwl(0 0 0.7u 0 0.9u {vddd} 1.7u {vddd} 1.9u 0 2.7u 0 2.9u {vddd} 4.1u {vddd} 4.3u 0
+ 4.5u 0 4.7u {vddd} 5.9u {vddd} 6.1u 0 6.9u 0 7.1u {vddd} 7.6u {vddd} 7.61u 0 9.0u 0 9.2u {vddd})

* supply of the EN driver, VDDD until 7.1 us and then a 1.2 V supply of its own
Vden vdden 0 pwl(0 0 0.7u 0 0.9u {vddd} 1.7u {vddd} 1.9u 0 2.7u 0 2.9u {vddd} 4.1u {vddd} 4.3u 0
+ 4.5u 0 4.7u {vddd} 5.9u {vddd} 6.1u 0 6.9u 0 7.1u {vddd})
Xw1 vdda_ext vdda bondwire
Xw2 vssa 0 bondwire
Xw3 vddd_ext vddd bondwire
Xw4 vssd 0 bondwire
Xp1 vdda vssa pad

Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* EN requested high from 1.3 to 3.7 us, 5.5 to 6.1 us and from 6.3 us
Vrequest request 0 pwl(0 0 1.3u 0 1.31u 1 3.7u 1 3.71u 0 5.5u 0 5.51u 1 6.1u 1 6.11u 0 6.3u 0 6.31u 1)
Ben en_in 0 v = v(request)*v(vdden)
Vpol pol_in 0 0
Vmute mute_in 0 0
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vdden logic_driver

* quiet input
Rs rfin vssa 50
Xpad1 rfin vssa pad

* 100 ohm differential load
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.save v(vdda) v(vddd) v(vdden) v(en) v(xdut.vsw) v(xdut.pd) i(vdda)
.control
set filetype=ascii
tran 1n 9.6u 0 0.2n
write powerup.raw
let idda = -i(vdda)

let wrong = 0

* VDDA up, VDDD absent, power-down
meas tran vsw1 find v(xdut.vsw) at=0.6u
meas tran pd1 find v(xdut.pd) at=0.6u
meas tran vdda1 find v(vdda) at=0.6u
let right1 = (vsw1 lt 0.1) * (pd1 gt 0.9*vdda1)
meas tran idda1 avg idda from=0.4u to=0.6u
let wrong = wrong + 1 - right1
echo "ramp 1: vsw $&vsw1 V, pd $&pd1 V, right $&right1"

* VDDD up after VDDA, EN low, power-down
meas tran vsw2 find v(xdut.vsw) at=1.2u
meas tran pd2 find v(xdut.pd) at=1.2u
meas tran vdda2 find v(vdda) at=1.2u
let right2 = (vsw2 lt 0.1) * (pd2 gt 0.9*vdda2)
meas tran idda2 avg idda from=1.0u to=1.2u
let wrong = wrong + 1 - right2
echo "ramp 2: vsw $&vsw2 V, pd $&pd2 V, right $&right2"

* EN high, active
meas tran vsw3 find v(xdut.vsw) at=1.6u
meas tran pd3 find v(xdut.pd) at=1.6u
meas tran vdda3 find v(vdda) at=1.6u
let right3 = (vsw3 gt vdda3-0.2) * (pd3 lt 0.1)
let wrong = wrong + 1 - right3
echo "ramp 3: vsw $&vsw3 V, pd $&pd3 V, right $&right3"

* VDDD removed while active, power-down
meas tran vsw4 find v(xdut.vsw) at=2.2u
meas tran pd4 find v(xdut.pd) at=2.2u
meas tran vdda4 find v(vdda) at=2.2u
let right4 = (vsw4 lt 0.1) * (pd4 gt 0.9*vdda4)
meas tran idda4 avg idda from=2.0u to=2.2u
let wrong = wrong + 1 - right4
echo "ramp 4: vsw $&vsw4 V, pd $&pd4 V, right $&right4"

* VDDA up after VDDD, EN high, active
meas tran vsw5 find v(xdut.vsw) at=3.6u
meas tran pd5 find v(xdut.pd) at=3.6u
meas tran vdda5 find v(vdda) at=3.6u
let right5 = (vsw5 gt vdda5-0.2) * (pd5 lt 0.1)
let wrong = wrong + 1 - right5
echo "ramp 5: vsw $&vsw5 V, pd $&pd5 V, right $&right5"

* EN low, power-down
meas tran vsw6 find v(xdut.vsw) at=4.0u
meas tran pd6 find v(xdut.pd) at=4.0u
meas tran vdda6 find v(vdda) at=4.0u
let right6 = (vsw6 lt 0.1) * (pd6 gt 0.9*vdda6)
meas tran idda6 avg idda from=3.8u to=4.0u
let wrong = wrong + 1 - right6
echo "ramp 6: vsw $&vsw6 V, pd $&pd6 V, right $&right6"

* VDDA up after VDDD, EN low, power-down
meas tran vsw7 find v(xdut.vsw) at=5.4u
meas tran pd7 find v(xdut.pd) at=5.4u
meas tran vdda7 find v(vdda) at=5.4u
let right7 = (vsw7 lt 0.1) * (pd7 gt 0.9*vdda7)
meas tran idda7 avg idda from=5.2u to=5.4u
let wrong = wrong + 1 - right7
echo "ramp 7: vsw $&vsw7 V, pd $&pd7 V, right $&right7"

* EN high, active
meas tran vsw8 find v(xdut.vsw) at=5.8u
meas tran pd8 find v(xdut.pd) at=5.8u
meas tran vdda8 find v(vdda) at=5.8u
let right8 = (vsw8 gt vdda8-0.2) * (pd8 lt 0.1)
let wrong = wrong + 1 - right8
echo "ramp 8: vsw $&vsw8 V, pd $&pd8 V, right $&right8"

* VDDA up, VDDD absent, EN to follow VDDD, power-down
meas tran vsw9 find v(xdut.vsw) at=6.8u
meas tran pd9 find v(xdut.pd) at=6.8u
meas tran vdda9 find v(vdda) at=6.8u
let right9 = (vsw9 lt 0.1) * (pd9 gt 0.9*vdda9)
meas tran idda9 avg idda from=6.6u to=6.8u
let wrong = wrong + 1 - right9
echo "ramp 9: vsw $&vsw9 V, pd $&pd9 V, right $&right9"

* VDDD up after VDDA, EN high, active
meas tran vsw10 find v(xdut.vsw) at=7.4u
meas tran pd10 find v(xdut.pd) at=7.4u
meas tran vdda10 find v(vdda) at=7.4u
let right10 = (vsw10 gt vdda10-0.2) * (pd10 lt 0.1)
let wrong = wrong + 1 - right10
echo "ramp 10: vsw $&vsw10 V, pd $&pd10 V, right $&right10"

* VDDD lost while EN stays high, power-down
meas tran vsw11 find v(xdut.vsw) at=7.9u
meas tran pd11 find v(xdut.pd) at=7.9u
meas tran vdda11 find v(vdda) at=7.9u
let right11 = (vsw11 lt 0.1) * (pd11 gt 0.9*vdda11)
meas tran idda11 avg idda from=7.8u to=7.9u
let wrong = wrong + 1 - right11
echo "ramp 11: vsw $&vsw11 V, pd $&pd11 V, right $&right11"

* time from VDDD at half its level to the rail drained and the clamps closed
meas tran vddd_level find v(vdden) at=7.55u
let half_vddd = 0.5*vddd_level
let pd_closed = 0.9*vdda11
meas tran vddd_lost when v(vddd)=$&half_vddd fall=1 from=7.5u
meas tran rail_drained when v(xdut.vsw)=0.1 fall=1 from=7.5u
meas tran clamps_closed when v(xdut.pd)=$&pd_closed rise=1 from=7.5u
let powered_down = rail_drained gt clamps_closed ? rail_drained : clamps_closed
let vddd_loss_to_powerdown_ns = 1e9*(powered_down - vddd_lost)
echo "vddd_loss_to_powerdown_ns = $&vddd_loss_to_powerdown_ns"

* VDDA up again with VDDD absent and EN held high, power-down
meas tran vsw12 find v(xdut.vsw) at=8.9u
meas tran pd12 find v(xdut.pd) at=8.9u
meas tran vdda12 find v(vdda) at=8.9u
let right12 = (vsw12 lt 0.1) * (pd12 gt 0.9*vdda12)
meas tran idda12 avg idda from=8.7u to=8.9u
let wrong = wrong + 1 - right12
echo "ramp 12: vsw $&vsw12 V, pd $&pd12 V, right $&right12"

* VDDD back with EN high, active
meas tran vsw13 find v(xdut.vsw) at=9.5u
meas tran pd13 find v(xdut.pd) at=9.5u
meas tran vdda13 find v(vdda) at=9.5u
let right13 = (vsw13 gt vdda13-0.2) * (pd13 lt 0.1)
let wrong = wrong + 1 - right13
echo "ramp 13: vsw $&vsw13 V, pd $&pd13 V, right $&right13"

* figures
let idda_off_max = idda1
let idda_off_max = max(idda_off_max, idda2)
let idda_off_max = max(idda_off_max, idda4)
let idda_off_max = max(idda_off_max, idda6)
let idda_off_max = max(idda_off_max, idda7)
let idda_off_max = max(idda_off_max, idda9)
let idda_off_max = max(idda_off_max, idda11)
let idda_off_max = max(idda_off_max, idda12)
let idda_off_max_ua = idda_off_max*1e6
echo "idda_off_max_ua = $&idda_off_max_ua"
echo "wrong_states = $&wrong"
.endc
.end
