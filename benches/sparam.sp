* s-parameters, single-ended in to differential out
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* control inputs, static
Vpol pol_in 0 {vddd}
Vmute mute_in 0 0
Ven en_in 0 {vddd}
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vddd logic_driver

* port 1, 50 ohm single-ended at the pin
Vp1 p1 vssa dc 0 ac 1
Rp1 p1 rfin 50
Xpad1 rfin vssa pad

* port 2, 100 ohm differential across the pins
Rp2 outp p2 100
Vp2 p2 outn dc 0 ac 0
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.control
set wr_vecnames
set wr_singlescale
let vlogic = @vpol[dc]

* polarity 1, quad drive then port 1 and port 2
op
let drive1 = v(xdut.qp) - v(xdut.qn)
set drive1 = $&drive1
ac dec 50 1e8 4e10
let s11 = 2*v(rfin) - 1
let s21 = sqrt(2)*(v(outp) - v(outn))
alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 50 1e8 4e10
let s12 = 2*sqrt(2)*v(rfin)
let s22 = 2*(v(outp) - v(outn)) - 1

* polarity 0
alter vpol dc = 0
op
let drive0 = v(xdut.qn) - v(xdut.qp)
set drive0 = $&drive0
alter vp1 acmag = 1
alter vp2 acmag = 0
ac dec 50 1e8 4e10
let s11 = 2*v(rfin) - 1
let s21 = sqrt(2)*(v(outp) - v(outn))
alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 50 1e8 4e10
let s12 = 2*sqrt(2)*v(rfin)
let s22 = 2*(v(outp) - v(outn)) - 1

* muted
alter vmute dc = $&vlogic
alter vp1 acmag = 1
alter vp2 acmag = 0
ac dec 50 1e8 4e10
let s21 = sqrt(2)*(v(outp) - v(outn))

* write both states
setplot ac2
let s11_re = real(ac1.s11)
let s11_im = imag(ac1.s11)
let s21_re = real(ac1.s21)
let s21_im = imag(ac1.s21)
let s12_re = real(s12)
let s12_im = imag(s12)
let s22_re = real(s22)
let s22_im = imag(s22)
wrdata sparam_on.txt s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im
setplot ac4
let s11_re = real(ac3.s11)
let s11_im = imag(ac3.s11)
let s21_re = real(ac3.s21)
let s21_im = imag(ac3.s21)
let s12_re = real(s12)
let s12_im = imag(s12)
let s22_re = real(s22)
let s22_im = imag(s22)
wrdata sparam_off.txt s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im

* mute depth against the passing state
setplot ac5
let depth = db(s21) - db(ac1.s21)
meas ac mute_depth_db max depth from=3.1e9 to=10.6e9

* gain difference between the states
let state_gap = abs(db(ac1.s21) - db(ac3.s21))
meas ac state_gain_difference_db max state_gap from=3.1e9 to=10.6e9

* smaller quad drive of the two states
let quad_drive_min = ($drive1 lt $drive0 ? $drive1 : $drive0)
let quad_drive_min_mv = 1e3*quad_drive_min
echo "quad_drive_min_mv = $&quad_drive_min_mv"
.endc
.end
