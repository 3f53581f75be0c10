* burst driven by the synthesised controller
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include build/ctrl_netlist/biphase_ctrl.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* controller on the logic supply, its outputs through the kit's buffers to the pins
Xctrl clk rst_n request pol_data strobe wake3 wake2 wake1 wake0 en_ctrl mute_ctrl pol_ctrl vddd vssd biphase_ctrl
Xden en_ctrl en vddd logic_driver
Xdmute mute_ctrl mute vddd logic_driver
Xdpol pol_ctrl pol vddd logic_driver

* 400 MHz clock, rising edges 1.25 ns after each impulse centre and in mid-gap
Vclk clk_in 0 pulse(0 {vddd} 1.235n 30p 30p 1.22n 2.5n)
Xdclk clk_in clk vddd logic_driver

* strobe high across the rising edge 1.25 ns after each impulse, changing on falling edges
Vstrobe strobe_in 0 pulse(0 {vddd} 0 30p 30p 2.47n 5n)
Xdstrobe strobe_in strobe vddd logic_driver

* reset released at 2.5 ns, request from 5 ns to 37.5 ns
Vrst rst_in 0 pwl(0 0 2.5n 0 2.53n {vddd})
Xdrst rst_in rst_n vddd logic_driver
Vreq req_in 0 pwl(0 0 5n 0 5.03n {vddd} 37.5n {vddd} 37.53n 0)
Xdreq req_in request vddd logic_driver

* wake count 4
Vwake_low wake_low 0 0
Vwake_high wake_high 0 {vddd}
Xdw0 wake_low wake0 vddd logic_driver
Xdw1 wake_low wake1 vddd logic_driver
Xdw2 wake_high wake2 vddd logic_driver
Xdw3 wake_low wake3 vddd logic_driver

* polarity of the impulse at the end of each slot, changing at the slot's start
Vpol_data pol_data_in 0 pwl(0 0
+ 10n 0 10.03n {vddd} 15n {vddd} 15.03n 0 20n 0 20.03n {vddd}
+ 25n {vddd} 25.03n {vddd} 30n {vddd} 30.03n 0 35n 0 35.03n {vddd}
+ 40n {vddd} 40.03n 0 45n 0 45.03n 0)
Xdpol_data pol_data_in pol_data vddd logic_driver

* 8 Gaussian monocycles from 15 ns, 5 ns apart, 200 mV peak EMF, sigma 24.5 ps
.param sigma=24.5p first=15n period=5n
Bvs vs vssa v = (time > first-period/2 && time < first+7.5*period) ?
+ 0.2*((time-first-period*floor((time-first)/period+0.5))/sigma)*exp(0.5-((time-first-period*floor((time-first)/period+0.5))/sigma)^2/2) : 0
Rs vs rfin 50
Xpad1 rfin vssa pad

* 100 ohm differential load
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

* The 87 standard cells cost four times the analog netlist in every Newton iteration, so this
* deck alone runs with the KLU solver and at the simulator's default relative tolerance to stay
* inside the CI time.
.option reltol=1e-3 klu

.save v(vs) v(vssa) v(outp) v(outn) v(pol) v(mute) v(en)
.control
set wr_vecnames
set wr_singlescale
tran 2p 54n 0 10p
linearize
let outd = v(outp) - v(outn)
let vs = v(vs) - v(vssa)
let pol = v(pol)
let mute = v(mute)
let en = v(en)
wrdata ctrl_burst.txt vs outd pol mute en
.endc
.end
