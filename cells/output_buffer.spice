* output buffer
.subckt output_buffer inp inn outp outn vsw vbias pd vssa

* emitter followers, collectors on the switched rail
XQfp vsw inp outp vssa npn13G2 Nx=6
XQfn vsw inn outn vssa npn13G2 Nx=6

* tails
XQtp outp vbias etp vssa npn13G2 Nx=4
XQtn outn vbias etn vssa npn13G2 Nx=4
XRtp etp vssa vssa rsil w=2e-6 l=14.9e-6
XRtn etn vssa vssa rsil w=2e-6 l=14.9e-6

* power-down clamps
XMc1 outp pd vssa vssa sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
XMc2 outn pd vssa vssa sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
.ends output_buffer
