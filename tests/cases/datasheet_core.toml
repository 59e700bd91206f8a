kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25
params = {dvdd = 1.8}

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"
params = {dvdd = 1.98}

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "Phase margin of the core"
