* inverter pair with a switch and a dummy
.subckt inv_top in out vdd gnd
XA in mid vdd gnd inverter
XB mid out vdd 0 inverter
XMs out en mid gnd sg13_lv_nmos w=1e-6 l=0.13e-6
XMd gnd gnd gnd gnd sg13_hv_nmos w=1e-6 l=0.45e-6
XU out vdd gnd mystery
.ends inv_top

.subckt inverter a y vdd vss
XMn y a vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ; pull-down
XMp y a vdd vdd sg13_hv_pmos
+ w = 2e-6 l=0.45e-6 $ continued
.ends inverter
