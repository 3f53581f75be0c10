* bias mirror
.subckt bias_mirror en iref vbias vsw pd railoff vdda vddd vssa

* complement of en on vddd
XMenbn enb en vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; minimum inverter
XMenbp enb en vddd vddd sg13_lv_pmos w=1.68u l=0.13u ng=1 as=0.5712p ad=0.5712p ps=4.04u pd=4.04u ; minimum inverter

* level shifter, no static current
XMlsan shifta en vssa vssa sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; overpowers the pull-up at a 1.08 V gate
XMlsbn shiftb enb vssa vssa sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; overpowers the pull-up at a 1.08 V gate
XMlsap shifta shiftb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak cross-coupled pull-up
XMlsbp shiftb shifta vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak cross-coupled pull-up

* resting state without VDDD
* With VDDD absent both shifter inputs are low, so these two weak devices put the shifter on the
* power-down side. They conduct only while EN is high.
XMresta shifta vssa vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; under 1 uA against the EN pull-down
XMrestb shiftb vdda vssa vssa sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; under 1 uA against the cross-coupled pull-up

* EN low on the fast edge of the shifter
* shiftb falls through the strong nmos as EN falls, so the power-down starts from it. Only small
* gates load shiftb, because it rises through the weak pull-up.
XMenl1n enl1 shiftb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on shiftb
XMenl1p enl1 shiftb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; light load on shiftb
XMenl2n enl2 enl1 vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; taper
XMenl2p enl2 enl1 vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; taper
XMenl3n enl enl2 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; taper
XMenl3p enl enl2 vdda vdda sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; taper

* one-shot hold
* EN's fall fills tim to VDDA through a pulse five gates long, and tim decays through rppd over
* T_hold. The request needs EN and a discharged tim, so every power-down lasts at least T_hold.
* With EN steady tim rests at VSSA whatever the rest of the mirror does.
XMdl1n dl1 enl vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulse delay
XMdl1p dl1 enl vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulse delay
XMdl2n dl2 dl1 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulse delay
XMdl2p dl2 dl1 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulse delay
XMdl3n dl3a dl2 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulse delay
XMdl3p dl3a dl2 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulse delay
XMdl4n dl4 dl3a vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulse delay
XMdl4p dl4 dl3a vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulse delay
XMdl5n dl3 dl4 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulse delay
XMdl5p dl3 dl4 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulse delay
XMfiren fireb enl fmid vssa sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair of the nand
XMfirem fmid dl3 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair of the nand
XMfirep fireb enl vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nand
XMfireq fireb dl3 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nand
XMtimf tim fireb vdda vdda sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; fills tim well inside the pulse
Xtimr tim vssa vssa rppd w=0.5u l=52u ; 27 kohm, with tim's 0.25 pF sets T_hold
Xtimc tim vssa cap_cmim w=12.9u l=12.9u ; 0.25 pF timing capacitor
Ctimbottom tim vssa 1.16f ; bottom plate
XMtim1n tim1 tim vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trip near half the rail
XMtim1p tim1 tim vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; trip near half the rail
XMtim2n timhi tim1 vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sharpens the slow edge
XMtim2p timhi tim1 vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sharpens the slow edge

* request, EN high and the hold over
XMreqp rmid enl vdda vdda sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; series pair of the nor, drives the enable nor
XMreqq req timhi rmid vdda sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; series pair of the nor, drives the enable nor
XMreqn req enl vssa vssa sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nor, falls at once with EN
XMreqm req timhi vssa vssa sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nor

* minimum on time
* A wake, once begun, runs until the rail and the bias are up before a power-down may start, so
* an EN fall just as the hold ends meets the state of a full wake. The request's rise fills wtm
* through a pulse five gates long, and wtm decays through rppd over about 1.5 ns. With the
* request steady wtm rests at VSSA.
XMwd1n wd1 req vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulse delay
XMwd1p wd1 req vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulse delay
XMwd2n wd2 wd1 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulse delay
XMwd2p wd2 wd1 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulse delay
XMwd3n wd3a wd2 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulse delay
XMwd3p wd3a wd2 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulse delay
XMwd4n wd4 wd3a vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulse delay
XMwd4p wd4 wd3a vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulse delay
XMwd5n wd3 wd4 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulse delay
XMwd5p wd3 wd4 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulse delay
XMwfn wfireb req wfmid vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair of the nand
XMwfm wfmid wd3 vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair of the nand
XMwfp wfireb req vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand
XMwfq wfireb wd3 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand
XMwtf wtm wfireb vdda vdda sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; fills wtm well inside the pulse
Xwtr wtm vssa vssa rppd w=0.5u l=28u ; 15 kohm, with wtm's 0.1 pF sets the minimum on time
Xwtc wtm vssa cap_cmim w=8.16u l=8.16u ; 0.1 pF timing capacitor
XMwt1n wt1 wtm vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trip near half the rail
XMwt1p wt1 wtm vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; trip near half the rail
XMwt2n wtmhi wt1 vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sharpens the slow edge
XMwt2p wtmhi wt1 vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sharpens the slow edge

* internal enable, down only with the request low and the minimum on time over
XMdownn down req vssa vssa sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; nor
XMdownm down wtmhi vssa vssa sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; nor
XMdownp dmid req vdda vdda sg13_hv_pmos w=48u l=0.45u ng=6 as=12.72p ad=9.12p ps=74.5u pd=49.8u ; series pair of the nor, lifts the header follower's gate
XMdownq down wtmhi dmid vdda sg13_hv_pmos w=48u l=0.45u ng=6 as=12.72p ad=9.12p ps=74.5u pd=49.8u ; series pair of the nor
XMupn up down vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inverter, light load
XMupp up down vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; inverter, light load

* rail-low detector
XMlown low vsw vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong pull-down puts the trip near 0.5 V
XMlowp low vsw vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak pull-up

* pd output driver, pd only with the enable down and the rail drained
* The tails keep running while the rail drains, so every emitter follows its base down, and no bias
* line is clamped under a charged collector.
XMpd1n pdb down mid vssa sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; series pair of the nand
XMpd1m mid low vssa vssa sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; series pair of the nand
XMpd1p pdb down vdda vdda sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; taper
XMpd1q pdb low vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second input of the nand
XMpd2n pd pdb vssa vssa sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 0.5 pF fall
XMpd2p pd pdb vdda vdda sg13_hv_pmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 0.5 pF rise

* tapered header gate driver
XMhd1n gate1 down vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; taper
XMhd1p gate1 down vdda vdda sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; taper
XMhd2n gate2 gate1 vssa vssa sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; taper
XMhd2p gate2 gate1 vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; taper
XMhd3n gate3 gate2 vssa vssa sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; taper
XMhd3p gate3 gate2 vdda vdda sg13_hv_pmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; taper, sized for the wider turn-off device
XMhd4n railoff gate3 vssa vssa sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; fast header turn-on
XMhd4p railoff gate3 vdda vdda sg13_hv_pmos w=64u l=0.45u ng=8 as=16.4p ad=15.2p ps=99.8u pd=83.04u ; header turn-off

* header gate to its threshold at once
XMhd5n vdda down railoff vssa sg13_hv_nmos w=50u l=0.45u ng=5 as=10.2p ad=10.2p ps=65.4u pd=65.4u ; source follower, off in the active state

* header
XMhead vsw railoff vdda vdda sg13_hv_pmos w=3200u l=0.45u ng=320 as=611p ad=608p ps=3342u pd=3322u ; 24 mA at 60 mV, slow

* rail drain while the header is off
XMdrain vsw railoff vssa vssa sg13_hv_nmos w=60u l=0.45u ng=6 as=15.9p ad=11.4p ps=93.18u pd=62.28u ; drains the rail once the tails let go

* internal enable up while the header driver has not yet turned
* The clamps open with pd, one stage after up rises, but the header follows three stages
* later. The kick waits for gate2 to fall, so it does not drive the helper base while the
* collector rail is still at VSSA.
XMwaken wakeb gate2 wmid vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair of the nand
XMwakem wmid req vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair of the nand, from the request so the kick keeps its place behind the header
XMwakep wakeb gate2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand
XMwakeq wakeb req vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand
XMwaker wake wakeb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
XMwakes wake wakeb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; light load

* kick on wake, once pd and wake are both low
XMkickn kick pd vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; resets within 0.3 ns, so a short power-down still gives a full kick
XMkickm kick wake vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor
XMkickp kick pd kmid vdda sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; series pair of the nor, fast rise
XMkickq kmid wake vdda vdda sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; series pair of the nor, fast rise
Xck helperb kick cap_cmim w=8.16u l=8.16u ; charges helper base
Cckbottom kick vssa 0.467f ; bottom plate

* rail-sag detector
XMsagn sag vsw vssa vssa sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-down
XMsagp sag vsw vdda vdda sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; static trip near 1.85 V at 2.625 V, reached at about 1.35 V while the rail falls

* bias off once the enable is down and the rail has sagged
XMbias1n ioffb down bmid vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair of the nand
XMbias1m bmid sag vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair of the nand
XMbias1p ioffb down vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nand, releases before pd at wake
XMbias1q ioffb sag vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nand
XMbias2n ioff ioffb vssa vssa sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives both bias switches
XMbias2p ioff ioffb vdda vdda sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; drives both bias switches

* reference with beta helper
XMswitch helperb pd iref vdda sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; small drop at slow
Xqdrop helperb helperb refc vssa npn13G2 Nx=1 ; diode, holds the reference near one VBE while the helper saturates and takes IREF
XChelp helperb vssa cap_cmim w=3.7u l=3.7u ; 20 fF, slows the helper base against the kick, so the simulator can follow the reference diode
Xqref refc vbias refe vssa npn13G2 Nx=1 ; reference, one emitter at the 0.1 mA of IREF
Xremit refe vssa vssa rppd w=1u l=11.36u ; 3.0 kohm
Xqhelp helperc helperb vbias vssa npn13G2 Nx=1 ; beta helper, feeds every tail base
Xrcoll vsw helperc vssa rppd w=1u l=22.7u ; 5.9 kohm from the switched rail, holds helper VCE near 0.6 V
Xrpull vbias vssa vssa rppd w=0.5u l=52u ; 40 uA keeps helper on

* helper base and collector shorted while the enable is down
* Without it the helper reaches about 0.9 V forward VBC as the rail falls, and ngspice stopped at an
* EN or POL edge late in the drain.
XMhbc helperc up helperb vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; rising gate at wake lifts the helper base

* clamps
XMbiasoff vbias ioff vssa vssa sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; takes IREF through the shorted helper, so the tails stop below about 1.3 V
XMclampv vbias pd vssa vssa sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; faster than helper base
XMclampb helperb ioff vbias vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; shorts the helper junction, so the fast kick reset cannot reverse it
.ends
