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

[[bench]]
name = "transient"
deck = "benches/transient.sp"

[[bench]]
name = "line"
deck = "benches/line.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "model"
command = "true"

[[spec]]
name = "startup"
figure = "transient.startup_us"
max = 20
unit = "us"
about = "Start-up after a 10 us ramp | to 90%"

[[spec]]
name = "startup_quick"
figure = "transient.startup_us"
max = 1
unit = "us"
stretch = true

[[spec]]
name = "line_sensitivity"
figure = "line.line_pct_per_v"
max = 1.0
unit = "%/V"
about = "Line sensitivity from 1.62 to 1.98 V"

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 55
unit = "deg"

[[spec]]
name = "mismatch_iout1"
figure = "transient.iout1_ua"
max = 0.032
statistic = "sigma/mean"
samples = 40
corners = ["ss_cold"]
at = {vdd = 1.62, temp = [-40, 125]}

[[spec]]
name = "mismatch_iout2"
figure = "transient.iout2_ua"
max = 0.032
statistic = "sigma/mean"
samples = 40
corners = ["ss_cold"]
at = {vdd = 1.62, temp = [-40, 125]}

[[spec]]
name = "mismatch_iout3"
figure = "transient.iout3_ua"
max = 0.032
statistic = "sigma/mean"
samples = 40
corners = ["ss_cold"]
at = {vdd = 1.62, temp = [-40, 125]}

[[spec]]
name = "mismatch_iout4"
figure = "transient.iout4_ua"
max = 0.032
statistic = "sigma/mean"
samples = 40
corners = ["ss_cold"]
at = {vdd = 1.62, temp = [-40, 125]}

[[spec]]
name = "model_agreement"
figure = "model.error_pct"
max = 1.5
unit = "%"

[[spec]]
name = "supply_rejection"
figure = "psrr.psrr_100k_db"
min = 40
unit = "dB"
stretch = true

[[spec]]
name = "compliance"
figure = "compliance.deviation_pct"
max = 1.0
unit = "%"
