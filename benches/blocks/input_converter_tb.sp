* input converter testbench
Vsw vsw 0 {vdd-0.14}
Ipd pd 0 0
Vpd pd 0 0
Iref 0 vref 100u
XQref vref vbias eref 0 npn13G2 Nx=1
XQhelp vsw vref vbias 0 npn13G2 Nx=1
Ihelp vbias 0 20u
XRref eref 0 0 rppd w=1e-6 l=11.2e-6
Vs src 0 dc 0 ac 1
Rs src rfin 50
Cpad rfin 0 40f
Xdut rfin outp outn vsw vbias pd 0 0 input_converter
XCcp bp outp cap_cmim w=26e-6 l=26e-6
XCcn bn outn cap_cmim w=26e-6 l=26e-6
Rbp bp vbl 1k
Rbn bn vbl 1k
Vbl vbl 0 1.55
.control
op
print v(vbias) v(outp) v(outn) v(xdut.e9) v(xdut.vcb) v(xdut.b10) v(xdut.c10) v(xdut.e10) v(xdut.cm) v(xdut.vrep)
print @q.xdut.xq9.qnpn13g2[ic] @q.xdut.xq10.qnpn13g2[ic] @q.xdut.xq9t.qnpn13g2[ic] @q.xdut.xqrep.qnpn13g2[ic]
print -i(Vsw)
ac dec 20 1e8 4e10
let vin = v(rfin)
let zin = vin/(1-vin)*50
let s11 = (zin-50)/(zin+50)
let gd = (v(outp)-v(outn))/vin
meas ac s11_3 find vdb(s11) at=3.1e9
meas ac s11_6 find vdb(s11) at=6.5e9
meas ac s11_10 find vdb(s11) at=10.6e9
meas ac g3 find vdb(gd) at=3.1e9
meas ac g6 find vdb(gd) at=6.5e9
meas ac g10 find vdb(gd) at=10.6e9
let cmr = (v(outp)+v(outn))/(v(outp)-v(outn))
meas ac cm6 find vdb(cmr) at=6.5e9
.endc
.end
