# crossings of the passives, for the datasheet tests
kind = "models"
kit = "nokit"

[[corner]]
name = "passives_low"
process = "ss"
vdd = 2.5
temp = 27

[[corner]]
name = "passives_high"
process = "ff"
vdd = 2.5
temp = 27

[[spec]]
name = "sds21_min"
figure = "sparam.sds21_min_db"
min = -6
unit = "dB"

[[spec]]
name = "s11"
figure = "sparam.s11_max_db"
max = -8
unit = "dB"
