include = "known.toml"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.62
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "unity_record"
figure = "loop.unity_mhz"
unit = "MHz"
stretch = true
