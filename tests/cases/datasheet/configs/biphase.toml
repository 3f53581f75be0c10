include = "configs/biphase.limits.toml"

[library]
cells = ["converter", "core"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "core"
layout = "build/gds/core.gds"

[[spec]]
name = "pol_delay"
figure = "active.pol_delay_ns"
max = 1.0
unit = "ns"
about = "from a POL edge to 90% of the quad drive"
at = {temp = [-40, 85]}
