kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "output_typical_min"
figure = "transient.iout_min_ua"
min = 9.7
unit = "uA"
corners = ["tt"]

[[spec]]
name = "output_min"
figure = "transient.iout_min_ua"
min = 5
unit = "uA"

[[spec]]
name = "drift"
figure = "drift.drift_ppm"
max = 200
unit = "ppm/C"
at = {vdd = [1.62, 1.8, 1.98]}

[[spec]]
name = "drift_typical"
figure = "drift.drift_ppm"
max = 80
unit = "ppm/C"
corners = ["tt"]
stretch = true

[[spec]]
name = "compliance"
figure = "compliance.deviation_pct"
max = 1.0
unit = "%"
at = {vdd = 1.62}

[[spec]]
name = "mismatch_iout1"
figure = "transient.iout1_ua"
max = 0.032
statistic = "sigma/mean"
samples = 40
corners = ["ss_cold"]
at = {vdd = 1.62, temp = [-40, 125]}
