# test case: limits of a small modulator
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "slow"
process = "ss"
vdd = 2.375
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "fast"
process = "ff"
vdd = 2.625
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.32}

[[spec]]
name = "sds21_min"
figure = "sparam.sds21_min_db"
min = -6
unit = "dB"
about = "Sds21, lowest over the band"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "wake_up"
figure = "wakeup.wake_ns"
max = 20
unit = "ns"
about = "from enable until gain is within 1 dB of final"

[[spec]]
name = "powerdown_current"
figure = "powerdown.idd_ua"
max = 1
unit = "uA"
about = "analog supply current in power-down"
corners = ["fast"]
reason = "specified at the fast corner"

[[spec]]
name = "model_agreement"
figure = "model.sds21_error_db"
max = 1
unit = "dB"
about = "distance between the model's Sds21 and the transistors'"

[[spec]]
name = "controller_bench"
figure = "logic.failures"
max = 0
about = "failed checks of the controller bench"
corners = ["tt"]
reason = "logic has no analog corner"

[[spec]]
name = "controller_reset"
figure = "logic.unknown_outputs"
max = 0
about = "controller outputs unknown after reset"
corners = ["tt"]
reason = "logic has no analog corner"

[[spec]]
name = "controller_slack"
figure = "flow.worst_slack_ns"
min = 0
unit = "ns"
about = "worst slack of the routed controller"
corners = ["tt"]
reason = "the flow times its own corners"

[[spec]]
name = "controller_violations"
figure = "flow.violations"
max = 0
about = "violations of the routed controller"
corners = ["tt"]
reason = "the flow times its own corners"
