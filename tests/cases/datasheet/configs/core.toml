kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[cell]]
name = "core"
layout = "build/gds/core.gds"
schematic = "cells/core.spice"

[[spec]]
name = "core_gain"
figure = "core_gain.core_gain_db"
min = -3.5
max = 0
unit = "dB"
about = "gain of the core alone"
