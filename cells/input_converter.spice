* input converter
.subckt input_converter in outp outn vsw vbias pd vssa

* input coupling, 400 MHz corner with the 50 ohm source and match
XCin xin in cap_cmim w=52e-6 l=52e-6
Cin_bot in vssa 19f

* common-base branch (T9)
XR11 xin e9 vssa rsil w=4e-6 l=16e-6
XQ9 outp vcb e9 vssa npn13G2 Nx=4
XQ9t e9 vbias e9t vssa npn13G2 Nx=4
XR9t e9t vssa vssa rsil w=2e-6 l=11e-6

* common-emitter branch (T10) with cascode
XQ10 c10 b10 e10 vssa npn13G2 Nx=4
XR12 e10 vssa vssa rsil w=4e-6 l=16e-6
XQ10c outn vcb c10 vssa npn13G2 Nx=4

* T10 base coupling and replica bias
XC10 b10 xin cap_cmim w=26e-6 l=26e-6
C10_bot xin vssa 5f
XR10b vrep b10 vssa rppd w=1e-6 l=3.4e-6
XQrep vrep vrep erep vssa npn13G2 Nx=1
XRrep erep vssa vssa rsil w=1e-6 l=95e-6
XRfeed vsw vrep vssa rppd w=1e-6 l=19e-6

* loads, common-mode drop cancels no signal
XRcm vsw cm vssa rsil w=6e-6 l=40e-6
XRcp cm outp vssa rsil w=4e-6 l=19.5e-6
XRcn cm outn vssa rsil w=4e-6 l=19.5e-6

* common-base and cascode base bias
XRvt vsw vcb vssa rppd w=1e-6 l=6.2e-6
XRvb vcb vssa vssa rppd w=1e-6 l=16e-6
XCcb vcb vssa cap_cmim w=26e-6 l=26e-6

* power-down clamps
XMc1 vcb pd vssa vssa sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
XMc2 vrep pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
XMc3 b10 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
XMc4 xin pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
XMc5 c10 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6

* wire load estimates
Cw1 xin vssa 5f
Cw2 e9 vssa 5f
Cw3 cm vssa 5f
Cw4 c10 vssa 5f
.ends input_converter
