include = "known.limits.toml"

[[bench]]
name = "transient"
deck = "benches/transient.sp"

[[bench]]
name = "drift"
deck = "benches/drift.sp"

[[bench]]
name = "compliance"
deck = "benches/compliance.sp"

[[bench]]
name = "ota_block"
deck = "benches/ota_block.sp"

[[spec]]
name = "ota_gain"
figure = "ota_block.gain_min_db"
min = 70
unit = "dB"
at = {vdd = [1.62, 1.98]}
