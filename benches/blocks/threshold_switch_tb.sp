* threshold switch testbench

* rail after the bond wires and header, tail bias from its reference
Vsw vsw 0 {vdd-0.14}
Vddd vddd 0 {vddd}
Vpd pd 0 0
Iref 0 vref 100u
XQref vref vbias eref 0 npn13G2 Nx=1
XQhelp vsw vref vbias 0 npn13G2 Nx=1
XRref eref 0 0 rppd w=1e-6 l=11.2e-6
Ihelp vbias 0 20u

* control inputs through the kit's buffers
Vpol pol_in 0 pwl(0 0 2n 0 2.05n {vddd} 6n {vddd} 6.05n 0)
Vmute mute_in 0 pwl(0 0 10n 0 10.05n {vddd} 14n {vddd} 14.05n 0)
Xbpol pol pol_in vddd 0 sg13g2_buf_4
Xbmute mute mute_in vddd 0 sg13g2_buf_4
Vswd vswd 0 {vdd-0.14}
Xdut pol mute qp qn vswd vbias pd vddd 0 threshold_switch

* mini quad as the load
XQ1 c1 qp e1 0 npn13G2 Nx=2
XQ2 c2 qn e1 0 npn13G2 Nx=2
XQ3 c1 qn e2 0 npn13G2 Nx=2
XQ4 c2 qp e2 0 npn13G2 Nx=2
Rc1 vsw c1 100
Rc2 vsw c2 100
Ie1 e1 0 3m
Ie2 e2 0 3m
Cq1 qp 0 20f
Cq2 qn 0 20f

.control
tran 5p 18n
let drive = v(qp) - v(qn)
meas tran drive0 find drive at=1.9n
meas tran drive1 find drive at=5.9n
meas tran mute_drive find drive at=13.9n
meas tran qp_at find v(qp) at=5.9n
meas tran qn_at find v(qn) at=5.9n
let high_gap = qp_at > qn_at ? qp_at : qn_at
meas tran vsw_at find v(vsw) at=5.9n
meas tran isw avg i(vswd) from=3n to=5.9n
let half = 0.5*vecmax(v(pol))
let d90r = 0.9*drive1
let d90f = 0.9*drive0
meas tran switch_rise trig v(pol) val=$&half rise=1 targ drive val=$&d90r rise=1
meas tran switch_fall trig v(pol) val=$&half fall=1 targ drive val=$&d90f fall=1
let drive_mv_pol0 = 1e3*drive0
let drive_mv_pol1 = 1e3*drive1
let mute_mv = 1e3*abs(mute_drive)
let high_side_mv = 1e3*(vsw_at - high_gap)
let current_ma = -1e3*isw
let switch_ns = 1e9*(switch_rise > switch_fall ? switch_rise : switch_fall)
echo "drive_mv_pol0 = $&drive_mv_pol0"
echo "drive_mv_pol1 = $&drive_mv_pol1"
echo "mute_mv = $&mute_mv"
echo "high_side_mv = $&high_side_mv"
echo "current_ma = $&current_ma"
echo "switch_ns = $&switch_ns"
.endc
.end
