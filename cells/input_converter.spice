* input converter
.subckt input_converter in outp outn vsw vbias pd vssa

* input coupling, 400 MHz corner with the 50 ohm source and match
XCin xin in cap_cmim w=52e-6 l=52e-6 ; 4.1 pF, 0.1 dB loss at 3.1 GHz into the 50 ohm match
Cin_bot in vssa 19f ; bottom plate to substrate

* common-base branch (T9)
XR11 xin e9 vssa rppd w=9.5e-6 l=0.966e-6 ; 33 ohm in series with 1/gm of T9 for the input match
XQ9 outp vcb e9 vssa npn13G2 Nx=8 ; 8 emitters, halves the emitter resistance that the HBT corner moves
XQ9t e9 vt9 e9t vssa npn13G2 Nx=4 ; 4 emitters, 5.3 mA from vt9
XR9t e9t vssa vssa rppd w=6.5e-6 l=0.802e-6 ; 43 ohm, sets the tail ratio to the replica

* T9 tail bias, a replica fed from the switched rail like T10's
* The tail current is then set by rppd alone, so re of T9 follows the loads' sheet resistance.
XRt9f vsw vt9 vssa rppd w=1e-6 l=19e-6 ; 4.9 kohm, no static path in power-down
XQt9r vt9 vt9 et9r vssa npn13G2 Nx=1 ; replica of the tail at a quarter of its area
XRt9r et9r vssa vssa rppd w=1e-6 l=3.4e-6 ; 0.9 kohm, replica current near 0.25 mA
XCt9 vt9 vssa cap_cmim w=8e-6 l=8e-6 ; 0.1 pF, holds the tail base against the collector swing

* common-emitter branch (T10) with cascode
XQ10 c10 b10 e10 vssa npn13G2 Nx=8 ; 8 emitters, same density as T9
XR12 e10 vssa vssa rppd w=9.5e-6 l=0.966e-6 ; 33 ohm, matches T10 transconductance to T9
XQ10c outn vcb c10 vssa npn13G2 Nx=4 ; cascode, holds T10 near 0.7 V VCE and removes its Miller load

* T10 base coupling and replica bias
XC10 b10 xin cap_cmim w=26e-6 l=26e-6 ; 1 pF, passes 3.1 GHz into the 0.9 kohm bias feed
C10_bot xin vssa 5f ; bottom plate on the input side
XR10b vrep b10 vssa rppd w=1e-6 l=3.4e-6 ; 0.9 kohm, isolates the replica from the signal
XQrep vrep vrep erep vssa npn13G2 Nx=1 ; replica of T10 at a quarter of its area
XRrep erep vssa vssa rppd w=1e-6 l=2.2e-6 ; 0.64 kohm rppd, so T10's current follows the loads' kind
XRfeed vsw vrep vssa rppd w=1e-6 l=19e-6 ; 4.9 kohm from the switched rail, no static path in power-down

* loads, common-mode drop cancels no signal
XRcm vsw cm vssa rppd w=5e-6 l=0.881e-6 ; 60 ohm common-mode drop, keeps T9 and T10c below 1.5 V VCE at 2.625 V
XRcp cm outp vssa rppd w=8e-6 l=0.878e-6 ; 37.3 ohm differential load, centres Sds21 at -3.5 dB
XRcn cm outn vssa rppd w=8e-6 l=0.878e-6 ; 37.3 ohm differential load, centres Sds21 at -3.5 dB

* common-base and cascode base bias, two VBE so the emitters sit one VBE up at every corner
XRvt vsw vcb vssa rppd w=1e-6 l=10e-6 ; 2.6 kohm, 0.3 mA into the diodes
XQd1 vcb vcb vd vssa npn13G2 Nx=1 ; diode, tracks the VBE of T9 and T10c
XQd2 vd vd vssa vssa npn13G2 Nx=1 ; diode
XCcb vcb vssa cap_cmim w=26e-6 l=26e-6 ; 1 pF, grounds the common base above 0.2 GHz
XCct vcb vsw cap_cmim w=41e-6 l=41e-6 ; 2.5 pF, lifts vcb with vsw at wake-up until the diodes take it
Cct_bot vsw vssa 12f ; bottom plate on the decoupled rail

* power-down clamps
XMc1 vcb pd vssa vssa sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; discharges Ccb within the power-down edge
XMc2 vrep pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA
XMc3 b10 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA
XMc4 xin pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA
XMc5 c10 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA
XMc6 vd pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA
XMc7 vt9 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA

* wire load estimates
Cw1 xin vssa 5f
Cw2 e9 vssa 5f
Cw3 cm vssa 5f
Cw4 c10 vssa 5f
.ends input_converter
