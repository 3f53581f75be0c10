* core and buffer, driven through the converter's load resistance, and a POL edge with no input
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/benches/include/fixture.spice

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source

* bias and switched rail from the mirror, decoupling as in the top
Xbias en iref vbias vsw pd railoff vdda vddd vssa bias_mirror
XCda1 vdda vssa cap_cmim w=91e-6 l=91e-6
XCda2 vdda vssa cap_cmim w=91e-6 l=91e-6
XCda3 vdda vssa cap_cmim w=91e-6 l=91e-6
XCda4 vdda vssa cap_cmim w=91e-6 l=91e-6
XCsw vsw vssa cap_cmim w=40e-6 l=40e-6
XCdd vddd vssd cap_cmim w=30e-6 l=30e-6

* core and threshold switch under test, buffer into the 100 ohm load with pads
Xcore cp cn qp qn op on vsw vbias pd vssa gilbert_core
Xswitch pol mute qp qn vsw vbias railoff vddd vssa threshold_switch
Xbuf op on outp outn vsw vbias pd vssa output_buffer
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

* wires between the blocks, as estimated in the top
Cw1 cp vssa 20f
Cw2 cn vssa 20f
Cw3 qp vssa 20f
Cw4 qn vssa 20f
Cw5 op vssa 20f
Cw6 on vssa 20f
Cw7 vbias vssa 20f
Cw8 pd vssa 20f
Cw9 railoff vssa 20f

* differential source behind the converter's own load resistors (38.5 ohm a side, 60 ohm common)
XRsp cm sp vssa rppd w=8e-6 l=0.916e-6
XRsn cm sn vssa rppd w=8e-6 l=0.916e-6
XRscm vsw cm vssa rppd w=5e-6 l=0.881e-6
Vsp sp cp dc 0 ac 0.5
Vsn sn cn dc 0 ac 0.5 180

* enabled, MUTE released, POL high, low from 2 ns, high again from 5 ns
Ven en_in 0 {vddd}
Vpol pol_in 0 pwl(0 {vddd} 2n {vddd} 2.05n 0 5n 0 5.05n {vddd})
Vmute mute_in 0 0
Xden en_in en vddd logic_driver
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver

.save v(pol) v(qp) v(qn) v(outp) v(outn) v(cp) v(cn) v(op) v(on)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let deck_vdd = @v.xsup.vdda[dc]
echo "deck_vdd = $&deck_vdd"

* gains of the core and the buffer, POL high
ac dec 40 1e9 40e9
let core_in = v(cp) - v(cn)
let core_out = v(op) - v(on)
let core = core_out / core_in
let buffer = (v(outp) - v(outn)) / core_out
let core_re = real(core)
let core_im = imag(core)
let buffer_re = real(buffer)
let buffer_im = imag(buffer)
wrdata core_buffer.txt core_re core_im buffer_re buffer_im

* switching step with no input
tran 2p 8n 0 2p
linearize
let outd = v(outp) - v(outn)
let drive = v(qp) - v(qn)
let pol = v(pol)
wrdata switching.txt outd drive pol
.endc
.end
