* threshold switch
.subckt threshold_switch pol mute qp qn vsw vbias pd vddd vssa

* loads, 0.32 V of quad drive at 0.8 mA
XRqp vsw qp vssa rppd w=2e-6 l=2.8e-6
XRqn vsw qn vssa rppd w=2e-6 l=2.8e-6

* polarity pair, POL high pulls bp below vref so qp rises
XQ7 qp bp s1 vssa npn13G2 Nx=1
XQ8 qn vref s1 vssa npn13G2 Nx=1

* balance pair, both bases on vref
XQ7m qp vref s2 vssa npn13G2 Nx=1
XQ8m qn vref s2 vssa npn13G2 Nx=1

* tails, MUTE picks which one runs
XQta s1 ba ea vssa npn13G2 Nx=1
XQtb s2 bb eb vssa npn13G2 Nx=1
XRea ea vssa vssa rppd w=2e-6 l=1.65e-6
XReb eb vssa vssa rppd w=2e-6 l=1.65e-6
XRba vbias ba vssa rppd w=0.5e-6 l=38e-6
XRbb vbias bb vssa rppd w=0.5e-6 l=38e-6
XMta ba mute vssa vssa sg13_lv_nmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMtb bb muteb vssa vssa sg13_lv_nmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMinvn muteb mute vssa vssa sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.25e-12 ad=0.25e-12 ps=2.16e-6 pd=2.16e-6
XMinvp muteb mute vddd vddd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.38e-12 ad=0.38e-12 ps=2.92e-6 pd=2.92e-6

* polarity divider on the switched rail, 0.935 or 0.765 of vsw
XRa vsw bp vssa rppd w=1e-6 l=12.2e-6
XRb bp vssa vssa rppd w=0.5e-6 l=89.6e-6
XRc bp dp vssa rppd w=1e-6 l=47.4e-6
XMp dp pol vssa vssa sg13_hv_nmos w=4e-6 l=0.45e-6 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6

* reference divider, 0.85 of vsw
XRr1 vsw vref vssa rppd w=1e-6 l=17e-6
XRr2 vref vssa vssa rppd w=0.5e-6 l=49e-6
XCr vref vssa cap_cmim w=8e-6 l=8e-6

* power-down clamps
XMc1 s1 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
XMc2 s2 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6

* wire load estimates
Cw1 bp vssa 5f
Cw2 s1 vssa 5f
Cw3 s2 vssa 5f
.ends threshold_switch
