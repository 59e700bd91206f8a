# corners and rows of a synthetic run for the datasheet tests

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25
params = {dvdd = 1.8}

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 3.0
temp = 85
res = "high"
cap = "high"
params = {dvdd = 1.62}

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"
params = {dvdd = 1.98}

[[spec]]
name = "ugb"
figure = "loop.ugb_mhz"
min = 20
unit = "MHz"
about = "Unity-gain bandwidth at the common mode of lowest transconductance"

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "Phase margin at every input common mode"

[[spec]]
name = "settle"
figure = "settle.settle_ns"
max = 200
unit = "ns"
at = {vdd = 3.0}
about = "Settling of the step, both edges, at 3.0 V"

[[spec]]
name = "offset_trimmed"
figure = "trim.offset_trimmed_mv"
max = 2.5
unit = "mV"
samples = 3
at = {temp = [-40, 25, 85]}
about = "Offset magnitude after the production trim"

[[spec]]
name = "trim_range"
figure = "trim_range.reach_mv"
min = 15
unit = "mV"
about = "Trim reach from the mid code"

[[spec]]
name = "iq"
figure = "iq.iq_ma"
max = 1.6
unit = "mA"
corners = ["tt"]
reason = "typical only"
about = "Quiescent current"

[[spec]]
name = "model_settle"
figure = "model.settle_error_pct"
max = 15
unit = "%"
about = "Settling time of the model against the transistors"

[[spec]]
name = "noise"
figure = "noise.en_nv"
max = 15
unit = "nV/rtHz"
stretch = true
about = "Input noise density at 1 MHz"

[[spec]]
name = "offset_spread"
figure = "offset_cm.change_mv"
stretch = true
unit = "mV"
samples = 3
statistic = "sigma"
about = "Spread of the offset change under mismatch, one sigma"
