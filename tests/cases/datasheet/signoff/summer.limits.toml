kind = "analog"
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
name = "bandwidth"
figure = "summer_tb.bw_ghz"
min = 6
unit = "GHz"
