kind = "models"
kit = "sky130"

[models]
no_liberty = "a channel"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = { vref = 1.0, iref = 20e-6 }

# slow, cold, high passives
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "split"
process = "sf"
vdd = 1.8
temp = 27
res = "high"

[[spec]]
name = "nl"
figure = "nl.nl_pct"
max = 0.19
