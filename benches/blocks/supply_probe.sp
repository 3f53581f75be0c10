* supply ripple probes, node movement per volt of VDDA ripple
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice

Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* supplies and bond wires as in the supply bench, ripple on VDDA only
Vdda vdda_ext 0 dc {vdd} ac 1
Vddd vddd_ext 0 dc {vddd}
Xw1 vdda_ext vdda bondwire
Xw2 vssa 0 bondwire
Xw3 vddd_ext vddd bondwire
Xw4 vssd 0 bondwire
Xp1 vdda vssa pad

* reference mirror on the VDDA pin, setting current returned to VSSA
Iset diode vssa 100u
XMref diode diode vdda_ext vdda_ext sg13_hv_pmos w=10e-6 l=1e-6 ng=2 as=3e-12 ad=1.5e-12 ps=16e-6 pd=8e-6
XMout iref diode vdda_ext vdda_ext sg13_hv_pmos w=10e-6 l=1e-6 ng=2 as=3e-12 ad=1.5e-12 ps=16e-6 pd=8e-6

* control inputs, POL high
Vpol pol_in 0 {vddd}
Vmute mute_in 0 0
Ven en_in 0 {vddd}
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vddd logic_driver

* source and load on VSSA
Vs vs vssa dc 0
Rs vs rfin 50
Xpad1 rfin vssa pad
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.control
let worst = 0

* print each node's movement against VSSA at four frequencies
foreach freq 100e6 300e6 500e6 1e9
  ac lin 1 $freq $freq
  echo "frequency $freq Hz, volts per volt of ripple against VSSA"
  foreach node xdut.vsw xdut.vbias xdut.xconv.vcb xdut.xconv.vt9 xdut.xconv.b10 xdut.xconv.vrep xdut.xconv.xin xdut.cp xdut.cn xdut.xswitch.bp xdut.xswitch.vref xdut.qp xdut.qn
    let move = mag(v($node) - v(vssa))
    echo "  $node $&move"
  end
  let converter = mag(v(xdut.cp) - v(xdut.cn))
  let dividers = mag(v(xdut.xswitch.bp) - v(xdut.xswitch.vref))
  let quad = mag(v(xdut.qp) - v(xdut.qn))
  let output = mag(v(outp) - v(outn))
  echo "  converter differential $&converter"
  echo "  divider differential $&dividers"
  echo "  quad drive differential $&quad"
  echo "  output differential $&output"
  if output gt worst
    let worst = output
  end
end

* lowest rejection of the four, in dB
let probe_rejection_db = -20*log10(worst)
echo "probe_rejection_db = $&probe_rejection_db"
.endc
.end
