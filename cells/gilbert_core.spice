* gilbert core
.subckt gilbert_core inp inn qp qn outp outn vsw vbias pd vssa

* input coupling, 160 MHz corner with the base bias resistors
XCcp b5 inp cap_cmim w=26e-6 l=26e-6 ; 1 pF, corner 180 MHz with the 0.9 kohm feed
XCcn b6 inn cap_cmim w=26e-6 l=26e-6 ; 1 pF, corner 180 MHz with the 0.9 kohm feed
XRbp vbl b5 vssa rppd w=1e-6 l=3.4e-6 ; 0.9 kohm, far above the 70 ohm converter load
XRbn vbl b6 vssa rppd w=1e-6 l=3.4e-6 ; 0.9 kohm, far above the 70 ohm converter load

* lower-pair base bias, a VBE multiplier blended with the rail so the level holds over temperature
XRfeed vsw vbl vssa rppd w=1e-6 l=7.3e-6 ; 1.9 kohm, with Rx puts 0.35 of vsw into vbl
XRx vbl vm vssa rppd w=1e-6 l=3.85e-6 ; 1.0 kohm, the multiplier's share is 0.65
XQm vm vbm vssa vssa npn13G2 Nx=1 ; multiplier device, 0.35 mA, VCE is only 1.3 VBE
XRm1 vm vbm vssa rppd w=1e-6 l=9.6e-6 ; 2.5 kohm over 8.2 kohm sets vm to 1.3 VBE
XRm2 vbm vssa vssa rppd w=1e-6 l=31.5e-6 ; 8.2 kohm, 0.1 mA through the divider
XCbl vbl vssa cap_cmim w=26e-6 l=26e-6 ; 1 pF, holds vbl against the base current at RF

* lower pair, and its tails in two halves each for the interdigitated row
XQ5 c5 b5 e5 vssa npn13G2 Nx=4 ; 4 emitters, halves the emitter resistance against Rdeg over the corners
XQ6 c6 b6 e6 vssa npn13G2 Nx=4 ; 4 emitters, halves the emitter resistance against Rdeg over the corners
XQ5ta e5 vbias e5ta vssa npn13G2 Nx=1 ; one emitter, mirrors vbias to 1.45 mA
XQ5tb e5 vbias e5tb vssa npn13G2 Nx=1 ; one emitter, mirrors vbias to 1.45 mA
XQ6ta e6 vbias e6ta vssa npn13G2 Nx=1 ; one emitter, mirrors vbias to 1.45 mA
XQ6tb e6 vbias e6tb vssa npn13G2 Nx=1 ; one emitter, mirrors vbias to 1.45 mA
XR5ta e5ta vssa vssa rppd w=2.5e-6 l=0.815e-6 ; 108 ohm, twice the full tail's 54 ohm for half its current
XR5tb e5tb vssa vssa rppd w=2.5e-6 l=0.815e-6 ; 108 ohm, twice the full tail's 54 ohm for half its current
XR6ta e6ta vssa vssa rppd w=2.5e-6 l=0.815e-6 ; 108 ohm, twice the full tail's 54 ohm for half its current
XR6tb e6tb vssa vssa rppd w=2.5e-6 l=0.815e-6 ; 108 ohm, twice the full tail's 54 ohm for half its current

* degeneration and peaking, zero near 15 GHz
XRdeg e5 e6 vssa rsil w=1e-6 l=26.5e-6 ; 190 ohm, sets the core gain near -1 dB
XC1 e5 e6 cap_cmim w=5e-6 l=5e-6 ; 38 fF, zero near 24 GHz with Rdeg

* switching quad, each device in two halves for the common-centroid rows, degenerated so its own area mismatch leaks less when muted
XQ1a outp qn e1a vssa npn13G2 Nx=1 ; one emitter, 1.45 mA when steered
XQ1b outp qn e1b vssa npn13G2 Nx=1 ; one emitter, 1.45 mA when steered
XQ2a outn qp e2a vssa npn13G2 Nx=1 ; one emitter, 1.45 mA when steered
XQ2b outn qp e2b vssa npn13G2 Nx=1 ; one emitter, 1.45 mA when steered
XQ3a outp qp e3a vssa npn13G2 Nx=1 ; one emitter, 1.45 mA when steered
XQ3b outp qp e3b vssa npn13G2 Nx=1 ; one emitter, 1.45 mA when steered
XQ4a outn qn e4a vssa npn13G2 Nx=1 ; one emitter, 1.45 mA when steered
XQ4b outn qn e4b vssa npn13G2 Nx=1 ; one emitter, 1.45 mA when steered
XR1a e1a c5 vssa rppd w=3.35e-6 l=0.5e-6 ; 60 ohm, halves the offset current of the area mismatch
XR1b e1b c5 vssa rppd w=3.35e-6 l=0.5e-6 ; 60 ohm, halves the offset current of the area mismatch
XR2a e2a c5 vssa rppd w=3.35e-6 l=0.5e-6 ; 60 ohm, halves the offset current of the area mismatch
XR2b e2b c5 vssa rppd w=3.35e-6 l=0.5e-6 ; 60 ohm, halves the offset current of the area mismatch
XR3a e3a c6 vssa rppd w=3.35e-6 l=0.5e-6 ; 60 ohm, halves the offset current of the area mismatch
XR3b e3b c6 vssa rppd w=3.35e-6 l=0.5e-6 ; 60 ohm, halves the offset current of the area mismatch
XR4a e4a c6 vssa rppd w=3.35e-6 l=0.5e-6 ; 60 ohm, halves the offset current of the area mismatch
XR4b e4b c6 vssa rppd w=3.35e-6 l=0.5e-6 ; 60 ohm, halves the offset current of the area mismatch

* loads
XRLc vsw ltop vssa rsil w=6e-6 l=7e-6 ; 8.4 ohm common-mode drop, splits the follower headroom between follower and tail
XRLp ltop outp vssa rsil w=2e-6 l=27e-6 ; 97 ohm, 0.28 V drop at 2.9 mA
XRLn ltop outn vssa rsil w=2e-6 l=27e-6 ; 97 ohm, 0.28 V drop at 2.9 mA

* power-down clamps
XMc1 vbl pd vssa vssa sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; discharges Cbl within the power-down edge
XMc2 c5 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA
XMc3 c6 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA
XMc4 e5 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA
XMc5 e6 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA

* dummies closing the npn rows, drawn with every terminal on vssa
XQd1 vssa vssa vssa vssa npn13G2 Nx=1 ; dummy, left end of quad row 1
XQd2 vssa vssa vssa vssa npn13G2 Nx=1 ; dummy, right end of quad row 1
XQd3 vssa vssa vssa vssa npn13G2 Nx=1 ; dummy, left end of quad row 2
XQd4 vssa vssa vssa vssa npn13G2 Nx=1 ; dummy, right end of quad row 2
XQd5 vssa vssa vssa vssa npn13G2 Nx=1 ; dummy, left end of the lower-pair row
XQd6 vssa vssa vssa vssa npn13G2 Nx=1 ; dummy, right end of the lower-pair row
XQd7 vssa vssa vssa vssa npn13G2 Nx=1 ; dummy, left end of the tail row
XQd8 vssa vssa vssa vssa npn13G2 Nx=1 ; dummy, right end of the tail row
.ends gilbert_core
