include = "signoff/lane.limits.toml"

[[cell]]
name = "summer"
layout = "build/gds/summer.gds"
parasitics = "c"

[[bench]]
name = "tuning"
cell = ["summer", "bias"]
command = "true"

[[bench]]
name = "stress"
cell = "bias"
command = "true"

[[spec]]
name = "settle"
figure = "dac_tb.settle_ns"
max = 3.5
unit = "ns"

[[spec]]
name = "dnl"
figure = "dac_tb.dnl_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "stress"
figure = "stress.vce_max_v"
max = 1.6
unit = "V"
corners = ["tt"]
at = { vdd = 2.625, vdd_cmos = 1.26, temp = [0, 100] }
reason = "stress at the high supply"
