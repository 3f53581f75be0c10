* output buffer
.subckt output_buffer inp inn outp outn vsw vbias pd vssa

* emitter followers, collectors on the switched rail
XQfp vsw inp outp vssa npn13G2 Nx=6 ; 6 emitters, 0.6 mA each at 3.6 mA
XQfn vsw inn outn vssa npn13G2 Nx=6 ; 6 emitters, 0.6 mA each at 3.6 mA

* tails
XQtp outp vbias etp vssa npn13G2 Nx=4 ; 4 emitters, mirrors vbias to 3.6 mA
XQtn outn vbias etn vssa npn13G2 Nx=4 ; 4 emitters, mirrors vbias to 3.6 mA
XRtp etp vssa vssa rppd w=5e-6 l=0.816e-6 ; 56 ohm rppd, the reference's kind, so the ratio holds over temperature
XRtn etn vssa vssa rppd w=5e-6 l=0.816e-6 ; 56 ohm rppd, the reference's kind, so the ratio holds over temperature

* power-down clamps
XMc1 outp pd vssa vssa sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; 2 um, drains the pad and load capacitance
XMc2 outn pd vssa vssa sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; 2 um, drains the pad and load capacitance

* output bleed
* The clamps need pd, which is gone with VDDA, so these take the outputs down when both supplies
* collapse while active.
XRbp outp vssa vssa rppd w=0.5e-6 l=9.535e-6 b=9 ; 52.5 kohm, 30 uA while active
XRbn outn vssa vssa rppd w=0.5e-6 l=9.535e-6 b=9 ; 52.5 kohm, 30 uA while active
.ends output_buffer
