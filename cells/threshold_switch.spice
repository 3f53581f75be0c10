* threshold switch
.subckt threshold_switch pol mute qp qn vsw vbias pd vddd vssa

* loads, 0.38 V of quad drive below a common 0.17 V drop
XRqc vsw qtop vssa rppd w=4e-6 l=3.1e-6 ; 200 ohm, lowers the quad emitters so the lower pair stays below 1.5 V VCE
XCqc qtop vsw cap_cmim w=26e-6 l=26e-6 ; 1 pF to the rail, so the quad drive rises with the quad collectors at wake-up
XRqp qtop qp vssa rppd w=1.34e-6 l=3.28e-6 ; 690 ohm, 0.55 V of quad drive at 0.8 mA, so the degenerated quad switches fully hot
XRqn qtop qn vssa rppd w=1.34e-6 l=3.28e-6 ; 690 ohm, 0.55 V of quad drive at 0.8 mA, so the degenerated quad switches fully hot

* polarity pair, POL high pulls bp below vref so qp rises
XQ7 qp bp s1 vssa npn13G2 Nx=1 ; one emitter, 0.85 mA is far below the knee
XQ8 qn vref s1 vssa npn13G2 Nx=1 ; one emitter, 0.85 mA is far below the knee

* balance device, shares the pair's tail and takes its whole current past both loads when muted
XQb qtop balance s1 vssa npn13G2 Nx=1 ; one emitter, keeps the 0.15 V common drop when muted

* row dummies, every terminal on VSSA as drawn at both ends of the pair row
XQd1 vssa vssa vssa vssa npn13G2 Nx=1 ; matches the row edge for Q7
XQd2 vssa vssa vssa vssa npn13G2 Nx=1 ; matches the row edge for Q8

* tail, never switched
* The tail runs in every state, so its collector s1 never floats up to a base level and no device turns on at a high VCE.
XQta s1 ba ea vssa npn13G2 Nx=1 ; 0.85 mA from vbias
XRea ea vssa vssa rppd w=2e-6 l=1.35e-6 ; 210 ohm, 0.85 mA so the drive holds 250 mV hot with low-sheet resistors
XRba vbias ba vssa rppd w=0.5e-6 l=8.955e-6 b=3 ; 20 kohm base feed, part of the tail current setting, 38 um body in four legs

* balance base, at qtop when muted and near half of it otherwise
XRf qtop balance vssa rppd w=0.5e-6 l=9.23e-6 b=1 ; 10 kohm, 1 uA of base current drops 10 mV, so the balance base stays 0.25 V above bp
XRd balance bd vssa rppd w=0.5e-6 l=9.23e-6 b=1 ; 10 kohm, with Rf puts the base near 0.5 of qtop, under both pair bases and within 0.5 V of s1
XMm bd muteb vssa vssa sg13_hv_nmos w=8e-6 l=0.45e-6 ng=2 as=1.52e-12 ad=2.72e-12 ps=8.95e-6 pd=17.36e-6 ; 8 um, under 1.5 kohm at a 1.08 V gate when cold, off when muted or when VDDD is lost
XMinvn muteb mute vssa vssa sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.25e-12 ad=0.25e-12 ps=2.16e-6 pd=2.16e-6 ; minimum inverter
XMinvp muteb mute vddd vddd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.38e-12 ad=0.38e-12 ps=2.92e-6 pd=2.92e-6 ; minimum inverter

* POL onto the switched rail, so no logic-supply level or MOS resistance reaches the drive
XMpinvn polb pol vssa vssa sg13_lv_nmos w=2e-6 l=0.13e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; drives the wide shifter gate
XMpinvp polb pol vddd vddd sg13_lv_pmos w=4e-6 l=0.13e-6 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 ; drives the wide shifter gate
XMlsan lsa pol vssa vssa sg13_hv_nmos w=20e-6 l=0.45e-6 ng=4 as=5.3e-12 ad=3.8e-12 ps=32.6e-6 pd=21.9e-6 ; wins the fight within 0.2 ns at a 1.08 V gate, cold
XMlsbn lsb polb vssa vssa sg13_hv_nmos w=20e-6 l=0.45e-6 ng=4 as=5.3e-12 ad=3.8e-12 ps=32.6e-6 pd=21.9e-6 ; wins the fight within 0.2 ns at a 1.08 V gate, cold
XMlsap lsa lsb vsw vsw sg13_hv_pmos w=2e-6 l=0.45e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; cross-coupled pull-up, a tenth of the pull-down
XMlsbp lsb lsa vsw vsw sg13_hv_pmos w=2e-6 l=0.45e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; cross-coupled pull-up, a tenth of the pull-down
XMfollowa vsw polb lsa vssa sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; lifts lsa off VSSA as POL falls, before XMlsap turns on
XMfollowb vsw pol lsb vssa sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; lifts lsb off VSSA as POL rises, before XMlsbp turns on
XMholda lsa pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; holds lsa at VSSA in power-down
XMholdb lsb pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; holds lsb at VSSA in power-down
XMdrvn ls lsb vssa vssa sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; as wide as XMdrvp, so ls falls early in the slow rise of lsb
XMdrvp ls lsb vsw vsw sg13_hv_pmos w=2e-6 l=0.45e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; light load on lsb, Rc draws under 10 uA

* polarity divider, 0.825 or 0.655 of vsw as ls is at vsw or at VSSA
* Both dividers sit a step below qtop, about 0.92 of vsw, so that the muted balance base clears the higher pair base by 0.25 V.
XRa vsw bp vssa rppd w=0.5e-6 l=9.85e-6 ; 5.2 kohm upper leg
XRb bp vssa vssa rppd w=0.5e-6 l=8.855e-6 b=3 ; 19.5 kohm lower leg, 37.6 um body in four legs
XRc bp ls vssa rppd w=0.5e-6 l=9.13e-6 b=3 ; 20 kohm, the polarity step, 0.17 of vsw, 38.7 um body in four legs
XCc bp ls cap_cmim w=2e-6 l=2e-6 ; 6 fF across Rc, speeds the polarity step at bp

* reference divider, 0.74 of vsw
XRr1 vsw vref vssa rppd w=1e-6 l=9.04e-6 b=1 ; 5.07 kohm upper leg, 19.4 um body in two legs
XRr2 vref vssa vssa rppd w=0.5e-6 l=6.405e-6 b=3 ; 14.4 kohm lower leg, vref at 0.74 of vsw, 27.8 um body in four legs
XCr vref vssa cap_cmim w=8e-6 l=8e-6 ; 0.1 pF, holds vref against the switching edge
XCrt vref vsw cap_cmim w=13.6e-6 l=13.6e-6 ; 0.28 pF, compensates the divider so vref follows vsw as bp does

* power-down clamp
XMc1 s1 pd vssa vssa sg13_hv_nmos w=1e-6 l=0.45e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; minimum clamp, leakage below 20 pA

.ends threshold_switch
