* gilbert core
.subckt gilbert_core inp inn qp qn outp outn vsw vbias pd vssa

* input coupling, 160 MHz corner with the base bias resistors
XCcp b5 inp cap_cmim w=26e-6 l=26e-6
Ccp_bot inp vssa 5f
XCcn b6 inn cap_cmim w=26e-6 l=26e-6
Ccn_bot inn vssa 5f
XRbp vbl b5 vssa rppd w=1e-6 l=3.4e-6
XRbn vbl b6 vssa rppd w=1e-6 l=3.4e-6

* lower-pair base bias, a VBE multiplier so the tails keep headroom cold
XRfeed vsw vbl vssa rppd w=1e-6 l=8e-6
XQm cm vbm vssa vssa npn13G2 Nx=1
XRcm vbl cm vssa rppd w=1e-6 l=4.2e-6
XRm1 vbl vbm vssa rppd w=1e-6 l=26e-6
XRm2 vbm vssa vssa rppd w=1e-6 l=32e-6
XCbl vbl vssa cap_cmim w=26e-6 l=26e-6

* lower pair with split tails
XQ5 c5 b5 e5 vssa npn13G2 Nx=2
XQ6 c6 b6 e6 vssa npn13G2 Nx=2
XQ5t e5 vbias e5t vssa npn13G2 Nx=2
XQ6t e6 vbias e6t vssa npn13G2 Nx=2
XR5t e5t vssa vssa rsil w=2e-6 l=14.9e-6
XR6t e6t vssa vssa rsil w=2e-6 l=14.9e-6

* degeneration and peaking, zero near 15 GHz
XRdeg e5 e6 vssa rsil w=1e-6 l=24e-6
XC1 e5 e6 cap_cmim w=5e-6 l=5e-6
C1_bot e6 vssa 0.3f

* switching quad
XQ1 outp qn c5 vssa npn13G2 Nx=2
XQ2 outn qp c5 vssa npn13G2 Nx=2
XQ3 outp qp c6 vssa npn13G2 Nx=2
XQ4 outn qn c6 vssa npn13G2 Nx=2

* loads
XRLp vsw outp vssa rsil w=2e-6 l=27e-6
XRLn vsw outn vssa rsil w=2e-6 l=27e-6

* power-down clamps
XMc1 vbl pd vssa vssa sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
XMc2 c5 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
XMc3 c6 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
XMc4 e5 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
XMc5 e6 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6

* wire load estimates
Cw1 b5 vssa 5f
Cw2 b6 vssa 5f
Cw3 e5 vssa 5f
Cw4 e6 vssa 5f
Cw5 c5 vssa 5f
Cw6 c6 vssa 5f
.ends gilbert_core
