kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "fixture"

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
res = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 70
res = "bcs"

[[spec]]
name = "gain_high"
figure = "ac.gain_high_db"
min = 34
unit = "dB"
about = "high range, gain at 200 MHz"

[[spec]]
name = "gain_high_mismatch"
figure = "ac.gain_high_db"
min = 34
unit = "dB"
samples = 3
about = "high range, gain at 200 MHz, mismatch"

[[spec]]
name = "noise_high"
figure = "noise.irn_nv"
max = 2.0  # nV
unit = "nV/rtHz"
about = "high range, input-referred noise at 200 MHz"

[[spec]]
name = "noise_high_stretch"
figure = "noise.irn_nv"
max = 1.5
unit = "nV/rtHz"
stretch = true
about = "high range, input-referred noise at 200 MHz, stretch"

[[spec]]
name = "power"
figure = "tran.power_mw"
max = 25
unit = "mW"
corners = ["tt"]
reason = "typical corner only"
about = "supply power"

[[spec]]
name = "model_high"
figure = "model.err_high_db"
min = -1
max = 1
unit = "dB"
about = "real-number model minus transistors, high range"
