[supply]
vdd = 1.2
vdd_min = 1.08
vdd_max = 1.33

[temperature]
min_c = -40.0
max_c = 125.0

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp_c = 27.0

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.2
temp_c = 125.0

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.2
temp_c = -40.0
