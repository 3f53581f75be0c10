* signal path testbench
Vsw vsw 0 {vdd-0.14}
Vpd pd 0 0
Iref 0 vref 100u
XQref vref vbias eref 0 npn13G2 Nx=1
XQhelp vsw vref vbias 0 npn13G2 Nx=1
Ihelp vbias 0 20u
XRref eref 0 0 rppd w=1e-6 l=11.2e-6
Vs src 0 dc 0 ac 1
Rs src rfin 50
Cpad rfin 0 40f
Vqp qp 0 {vdd-0.14-0.02}
Vqn qn 0 {vdd-0.14-0.33}
Xconv rfin cp cn vsw vbias pd 0 0 input_converter
Xcore cp cn qp qn op on vsw vbias pd 0 gilbert_core
Xbuf op on outp outn vsw vbias pd 0 output_buffer
Cpp outp 0 40f
Cpn outn 0 40f
Rload outp outn 100
.control
op
print v(vbias) v(cp) v(cn) v(op) v(on) v(outp) v(outn) v(xcore.vbl) v(xcore.e5) v(xcore.c5) v(xcore.b5)
print @q.xcore.xq5.qnpn13g2[ic] @q.xcore.xq1.qnpn13g2[ic] @q.xbuf.xqfp.qnpn13g2[ic] @q.xbuf.xqtp.qnpn13g2[ic]
print -i(Vsw)
let vce_q9 = v(cp) - v(xconv.e9)
let vce_q10 = v(xconv.c10) - v(xconv.e10)
let vce_q10c = v(cn) - v(xconv.c10)
let vce_q9t = v(xconv.e9) - v(xconv.e9t)
let vce_q5 = v(xcore.c5) - v(xcore.e5)
let vce_q5t = v(xcore.e5) - v(xcore.e5t)
let vce_q1 = v(op) - v(xcore.c5)
let vce_qm = v(xcore.cm)
let vce_qf = v(vsw) - v(outp)
let vce_qt = v(outp) - v(xbuf.etp)
print vce_q9 vce_q10 vce_q10c vce_q9t vce_q5 vce_q5t vce_q1 vce_qm vce_qf vce_qt
ac dec 40 1e8 4e10
let vin = v(rfin)
let zin = vin/(1-vin)*50
let s11 = (zin-50)/(zin+50)
let sds21 = sqrt(2)*(v(outp)-v(outn))
meas ac s11_3 find vdb(s11) at=3.1e9
meas ac s11_10 find vdb(s11) at=10.6e9
meas ac g1 find vdb(sds21) at=1e9
meas ac g3 find vdb(sds21) at=3.1e9
meas ac g6 find vdb(sds21) at=6.5e9
meas ac g10 find vdb(sds21) at=10.6e9
meas ac g20 find vdb(sds21) at=20e9
let ph = 180/pi*cph(sds21)
meas ac p3 find ph at=3.1e9
meas ac p10 find ph at=10.6e9
.endc
.end
