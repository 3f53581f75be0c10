* bias mirror
.subckt bias_mirror en iref vbias vsw pd railoff vdda vddd vssa

* en and its complement on vddd
* Both shifter inputs come through gates on vddd, so an EN pin held high while VDDD is absent
* reaches neither, and the resting devices below keep the macro powered down.
XMenbn enb en vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; minimum inverter
XMenbp enb en vddd vddd sg13_lv_pmos w=1.68u l=0.13u ng=1 as=0.5712p ad=0.5712p ps=4.04u pd=4.04u ; minimum inverter
XMenan ena enb vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5p ad=0.5p ps=3.64u pd=3.64u ; drives the 12 um shifter input
XMenap ena enb vddd vddd sg13_lv_pmos w=3.36u l=0.13u ng=1 as=1.14p ad=1.14p ps=7.4u pd=7.4u ; drives the 12 um shifter input
XMenar ena vdda vssa vssa sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; takes ena to VSSA once VDDD falls below the pmos threshold

* level shifter, no static current
XMlsan shifta ena vssa vssa sg13_hv_nmos w=12u l=0.45u ng=3 as=3.4p ad=2.48p ps=20.9u pd=14.06u ; turns the header on about as fast as the pin did before the gates on VDDD
XMlsbn shiftb enb vssa vssa sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; overpowers the pull-up at a 1.08 V gate
XMlsap shifta shiftb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak cross-coupled pull-up
XMlsbp shiftb shifta vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak cross-coupled pull-up

* resting state without VDDD
* With VDDD absent both shifter inputs are low, so these two weak devices put the shifter on the
* power-down side. They conduct only while EN is high.
XMresta shifta vssa vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 10 uA against the EN pull-down, flips the shifter within nanoseconds of VDDD loss
XMrestb shiftb vdda vssa vssa sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 10 uA against the cross-coupled pull-up

* rail-low detector
XMlown low vsw vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong pull-down puts the trip near 0.5 V
XMlowp low vsw vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak pull-up

* pd output driver, pd only with EN low and the rail drained
* The tails keep running while the rail drains, so every emitter follows its base down, and no bias
* line is clamped under a charged collector.
XMpd1n pdb shifta mid vssa sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; series pair of the nand
XMpd1m mid low vssa vssa sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; series pair of the nand
XMpd1p pdb shifta vdda vdda sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; taper
XMpd1q pdb low vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second input of the nand
XMpd2n pd pdb vssa vssa sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 0.5 pF fall
XMpd2p pd pdb vdda vdda sg13_hv_pmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 0.5 pF rise

* tapered header gate driver
XMhd1n gate1 shifta vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; taper
XMhd1p gate1 shifta vdda vdda sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; taper
XMhd2n gate2 gate1 vssa vssa sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; taper
XMhd2p gate2 gate1 vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; taper
XMhd3n gate3 gate2 vssa vssa sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; taper
XMhd3p gate3 gate2 vdda vdda sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; taper
XMhd4n railoff gate3 vssa vssa sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; fast header turn-on
XMhd4p railoff gate3 vdda vdda sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; header turn-off

* header
XMhead vsw railoff vdda vdda sg13_hv_pmos w=3200u l=0.45u ng=320 as=611p ad=608p ps=3342u pd=3322u ; 24 mA at 60 mV, slow

* rail drain while the header is off
XMdrain vsw railoff vssa vssa sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; outruns IREF through the saturated helper

* kick on wake
XMkickn kick pd vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; resets within 0.3 ns, so a short power-down still gives a full kick
XMkickp kick pd vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; fast rise
Xck helperb kick cap_cmim w=8.16u l=8.16u ; charges helper base
Cckbottom kick vssa 0.467f ; bottom plate

* reference with beta helper
XMswitch helperb pd iref vdda sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; small drop at slow
Xqdrop helperb helperb refc vssa npn13G2 Nx=1 ; diode, holds the reference near one VBE while the helper saturates and takes IREF
XChelp helperb vssa cap_cmim w=3.7u l=3.7u ; 20 fF, slows the helper base against the kick, so the simulator can follow the reference diode
Xqref refc vbias refe vssa npn13G2 Nx=1 ; reference, one emitter at the 0.1 mA of IREF
Xremit refe vssa vssa rppd w=1u l=11.36u ; 3.0 kohm
Xqhelp helperc helperb vbias vssa npn13G2 Nx=1 ; beta helper, feeds every tail base
Xrcoll vsw helperc vssa rppd w=1u l=22.7u ; 5.9 kohm from the switched rail, holds helper VCE near 0.6 V
Xrpull vbias vssa vssa rppd w=0.5u l=52u ; 40 uA keeps helper on

* clamps
XMclampv vbias pd vssa vssa sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; faster than helper base
XMclampb helperb pd vbias vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; shorts the helper junction, so the fast kick reset cannot reverse it
.ends
