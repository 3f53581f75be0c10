* bench fixture

* supply or ground bond wire, 1 nH with Q = 20 at 6.5 GHz
.subckt bondwire a b
Lw a m 1n
Rw m b 2.04
.ends bondwire

* pad capacitance, 80 um TopMetal2 pad with fringe
.subckt pad p ref
Cpad p ref 40f
.ends pad

* reference current, sg13_hv_pmos mirror on VDDA with its own reference supply
.subckt iref_source out vdda
Vref_supply vref 0 {vdd}
Iset diode 0 100u
XMref diode diode vref vref sg13_hv_pmos w=10e-6 l=1e-6 ng=2 as=3e-12 ad=1.5e-12 ps=16e-6 pd=8e-6
XMout out diode vdda vdda sg13_hv_pmos w=10e-6 l=1e-6 ng=2 as=3e-12 ad=1.5e-12 ps=16e-6 pd=8e-6
.ends iref_source

* logic input driver, the kit's buffer on the logic supply
.subckt logic_driver in out vddd
Xbuf out in vddd 0 sg13g2_buf_4
.ends logic_driver

* supplies, bond wires and pads around the macro
.subckt supplies vdda vssa vddd vssd vdda_ext
Vdda vdda_ext 0 {vdd}
Vddd vddd_ext 0 {vddd}
Xw1 vdda_ext vdda bondwire
Xw2 vssa 0 bondwire
Xw3 vddd_ext vddd bondwire
Xw4 vssd 0 bondwire
Xp1 vdda vssa pad
.ends supplies
