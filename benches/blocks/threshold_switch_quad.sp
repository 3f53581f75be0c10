* threshold switch driving a quad
.include cells/threshold_switch.spice
.include cells/bias_mirror.spice
.include benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source

* analog and switched-rail decoupling as in the top
XCda vdda vssa cap_cmim w=91e-6 l=91e-6
XCsw vsw vssa cap_cmim w=40e-6 l=40e-6

* bias, switched rail and clamps from the real mirror
Ven en_in 0 {vddd}
Xden en_in en vddd logic_driver
Xbias en iref vbias vsw pd railoff vdda vddd vssa bias_mirror

* POL low, high from 12 ns, low again from 21 ns, MUTE released
Vpol pol_in 0 pwl(0 0 12n 0 12.05n {vddd} 21n {vddd} 21.05n 0)
Vmute mute_in 0 0
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xdut pol mute qp qn vsw vbias railoff vddd vssa threshold_switch

* quad as in gilbert_core, halves with their emitter resistors, fed by vbias tails
XQ1a outp qn e1a vssa npn13G2 Nx=1
XQ1b outp qn e1b vssa npn13G2 Nx=1
XQ2a outn qp e2a vssa npn13G2 Nx=1
XQ2b outn qp e2b vssa npn13G2 Nx=1
XQ3a outp qp e3a vssa npn13G2 Nx=1
XQ3b outp qp e3b vssa npn13G2 Nx=1
XQ4a outn qn e4a vssa npn13G2 Nx=1
XQ4b outn qn e4b vssa npn13G2 Nx=1
XR1a e1a c5 vssa rppd w=3.35e-6 l=0.5e-6
XR1b e1b c5 vssa rppd w=3.35e-6 l=0.5e-6
XR2a e2a c5 vssa rppd w=3.35e-6 l=0.5e-6
XR2b e2b c5 vssa rppd w=3.35e-6 l=0.5e-6
XR3a e3a c6 vssa rppd w=3.35e-6 l=0.5e-6
XR3b e3b c6 vssa rppd w=3.35e-6 l=0.5e-6
XR4a e4a c6 vssa rppd w=3.35e-6 l=0.5e-6
XR4b e4b c6 vssa rppd w=3.35e-6 l=0.5e-6
XQ5t c5 vbias e5t vssa npn13G2 Nx=2
XQ6t c6 vbias e6t vssa npn13G2 Nx=2
XR5t e5t vssa vssa rppd w=5e-6 l=0.816e-6
XR6t e6t vssa vssa rppd w=5e-6 l=0.816e-6
XRLc vsw ltop vssa rsil w=6e-6 l=7e-6
XRLp ltop outp vssa rsil w=2e-6 l=27e-6
XRLn ltop outn vssa rsil w=2e-6 l=27e-6

.save v(pol) v(qp) v(qn)
.control
tran 5p 30n

* quad drive in each state, from the side that the state raises
let drive = v(qp) - v(qn)
meas tran drive_low_a find drive at=11.9n
meas tran drive_high find drive at=20.9n
meas tran drive_low_b find drive at=29.9n
let low_a = -drive_low_a
let low_b = -drive_low_b
let low = low_a lt low_b ? low_a : low_b
let quad_drive_min_mv = 1e3*(drive_high lt low ? drive_high : low)
echo "quad_drive_min_mv = $&quad_drive_min_mv"

* polarity pin to 90% of the new drive, the slower edge
meas tran polmax max v(pol)
let half = polmax/2
let high90 = 0.9*drive_high
let low90 = 0.9*drive_low_b
meas tran delay_rise trig v(pol) val=$&half rise=1 targ drive val=$&high90 rise=1
meas tran delay_fall trig v(pol) val=$&half fall=1 targ drive val=$&low90 fall=1
let pol_delay_ns = 1e9*(delay_rise gt delay_fall ? delay_rise : delay_fall)
echo "pol_delay_ns = $&pol_delay_ns"
.endc
.end
