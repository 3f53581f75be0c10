* input converter
.subckt input_converter in outp outn vsw vbias pd railoff vssa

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
XRt9f vsw vr9 vssa rppd w=1e-6 l=19e-6 ; 4.9 kohm, no static path in power-down
XQt9r vr9 vr9 et9r vssa npn13G2 Nx=1 ; replica of the tail at a quarter of its area
XRt9r et9r vssa vssa rppd w=1e-6 l=3.4e-6 ; 0.9 kohm, replica current near 0.25 mA
XRt9b vr9 vt9 vssa rppd w=1e-6 l=3.4e-6 ; 0.9 kohm, the same base feed as T10's, so both tails follow rail ripple alike
XCt9 vt9 vcb cap_cmim w=26e-6 l=26e-6 ; 1 pF, the corner of C10 on T10's base; on vcb so the tail wakes with the lift
Ct9_bot vcb vssa 5f ; bottom plate on the quiet common base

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
XCcm cm vssa cap_cmim w=37e-6 l=37e-6 ; 2 pF, the collectors rise 0.1 ns behind the rail at wake-up, so T9 stays below 1.5 V VCE at slow
XRcp cm outp vssa rppd w=8e-6 l=0.878e-6 ; 37.3 ohm differential load, centres Sds21 at -3.5 dB
XRcn cm outn vssa rppd w=8e-6 l=0.878e-6 ; 37.3 ohm differential load, centres Sds21 at -3.5 dB

* common-base and cascode base bias, two VBE so the emitters sit one VBE up at every corner
XRvt vsw vfeed vssa rppd w=1e-6 l=5e-6 ; 1.3 kohm, half of the 0.3 mA diode feed
XRvt2 vfeed vcb vssa rppd w=1e-6 l=5e-6 ; 1.3 kohm, second half
XCvt vfeed vssa cap_cmim w=26e-6 l=26e-6 ; 1 pF, keeps rail ripple above 0.2 GHz out of the diode feed
XQd1 vcb vcb vd vssa npn13G2 Nx=1 ; diode, tracks the VBE of T9 and T10c
XQd2 vd vd vssa vssa npn13G2 Nx=1 ; diode
XCcb vcb vssa cap_cmim w=26e-6 l=26e-6 ; 1 pF, grounds the common base above 0.2 GHz

* wake-up lift of vcb, a PMOS from the rail that conducts only while its gate lags the rail edge
* In operation the gate sits on the rail, so ripple reaches vcb only through the device's own capacitance.
XMlift vcb lift vsw vsw sg13_hv_pmos w=400e-6 l=0.45e-6 ng=40 as=79e-12 ad=76e-12 ps=435.8e-6 pd=415.2e-6 ; 400 um, lifts vcb and the tail bias within the rail edge at slow
XRlift vsw lift vssa rppd w=1e-6 l=1.8e-6 ; 500 ohm, the gate catches up with the rail after about 2 ns
XClift lift vssa cap_cmim w=45e-6 l=45e-6 ; 3 pF, holds the gate down against the PMOS gate capacitance during the edge

* pull-downs while the rail drains
* vcb and xin hold their charge on their capacitors while the rail falls, so both are pulled to VSSA with the drain.
* Without them the lift's drain junction was forward-biased into its well by up to 0.92 V before pd clamped vcb.
* The lift's gate is pulled down as well, so that an EN rise during the drain finds the lift ready to restore vcb.
XMpullb vcb railoff vssa vssa sg13_hv_nmos w=4.5e-6 l=0.45e-6 as=1.35e-12 ad=1.35e-12 ps=9.6e-6 pd=9.6e-6 ; 4.5 um, keeps vcb within 0.36 V of the rail at slow
XMpulle xin railoff vssa vssa sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; takes T9's emitter down with its base, so its reverse VBE stays near 0.25 V
XMpullg lift railoff vssa vssa sg13_hv_nmos w=8e-6 l=0.45e-6 as=2.4e-12 ad=2.4e-12 ps=16.6e-6 pd=16.6e-6 ; against the 500 ohm feed the gate stays near the rail until the rail falls

* power-down clamps
XMc1 vcb pd vssa vssa sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; discharges Ccb within the power-down edge
XMc2 vrep pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA
XMc3 b10 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA
XMc4 xin pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA
XMc5 c10 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA
XMc6 vd pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA
XMc7 vt9 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA
XMc8 lift pd vssa vssa sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; drains the 3 pF gate capacitor to VSSA instead of into the draining rail

* wire load estimates
Cw1 xin vssa 5f
Cw2 e9 vssa 5f
Cw3 cm vssa 5f
Cw4 c10 vssa 5f
.ends input_converter
