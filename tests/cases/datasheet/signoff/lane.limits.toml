kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 2.375
temp = 100

[[corner]]
name = "fast"
process = "ff"
vdd = 2.625
temp = 0

[[spec]]
name = "loss"
figure = "pad.return_loss_db"
min = 8
unit = "dB"

[[spec]]
name = "eye"
figure = "lane.summer_eye_mv"
min = 50
unit = "mV"
corners = ["slow"]
reason = "binds at slow"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 16
unit = "pJ"
corners = ["tt"]
reason = "binds at tt"

[[spec]]
name = "tau"
figure = "tuning.tau_error_pct"
min = -12
max = 12
unit = "%"
at = { temp = [0, 100] }

[[spec]]
name = "wake"
figure = "wake.wake_ns"
max = 500
unit = "ns"

[[spec]]
name = "model_eye"
figure = "model.eye_mv"
min = 25
unit = "mV"
corners = ["slow"]
reason = "binds at slow"

[[spec]]
name = "model_eye_stretch"
figure = "model.eye_mv"
min = 40
unit = "mV"
corners = ["slow"]
stretch = true

[[spec]]
name = "offset"
figure = "offset.trimmed_mv"
max = 8
unit = "mV"
samples = 3
