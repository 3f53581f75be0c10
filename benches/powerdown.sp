* power-down current and clamps in every control state
.include cells/biphase_modulator.spice
.include benches/include/fixture.spice
.include benches/include/npn_probes.inc
.include benches/include/mos_probes.inc

Xsup vdda vssa vddd vssd vdda_ext supplies
Xiref iref vdda_ext iref_source
Xdut rfin outp outn pol mute en iref vdda vssa vddd vssd biphase_modulator

* active to 20 ns, power-down to 420 ns, active again
* polarity and mute step through their four states, 100 ns each
Ven en_in 0 pwl(0 {vddd} 20n {vddd} 20.05n 0 420n 0 420.05n {vddd})
Vpol pol_in 0 pwl(0 0 120n 0 120.05n {vddd} 220n {vddd} 220.05n 0 320n 0 320.05n {vddd})
Vmute mute_in 0 pwl(0 0 220n 0 220.05n {vddd})
Xdpol pol_in pol vddd logic_driver
Xdmute mute_in mute vddd logic_driver
Xden en_in en vddd logic_driver

* quiet input
Rs rfin vssa 50
Xpad1 rfin vssa pad

* 100 ohm differential load
Rload outp outn 100
Xpad2 outp vssa pad
Xpad3 outn vssa pad

.save v(en) i(v.xsup.vdda) i(v.xsup.vddd)
.control
set filetype=ascii
tran 10p 440n 0 100p
write powerdown.raw

* supply current, last 50 ns of each state
let idda = -i(v.xsup.vdda)
meas tran idd1 avg idda from=70n to=120n
meas tran idd2 avg idda from=170n to=220n
meas tran idd3 avg idda from=270n to=320n
meas tran idd4 avg idda from=370n to=420n
let idd_worst = max(max(idd1, idd2), max(idd3, idd4))
let idd_ua = idd_worst*1e6
echo "idd_ua = $&idd_ua"
let iddd = -i(v.xsup.vddd)
meas tran iddd4 avg iddd from=370n to=420n
let iddd_ua = iddd4*1e6
echo "iddd_ua = $&iddd_ua"
.endc
.end
