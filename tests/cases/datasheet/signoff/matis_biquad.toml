kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = 0

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 70

[[spec]]
name = "q_corners"
figure = "biquad_ac.q"
min = 18.5
max = 27
at = {ib_scale = [0.75, 1.0]}
about = "biquad Q at two bias currents"
