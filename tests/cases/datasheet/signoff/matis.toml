include = "signoff/matis.limits.toml"

[library]
cells = ["matis_preamp", "matis_biquad", "matis_bias", "matis_buffer"]

[[cell]]
name = "matis_biquad"
extracted = "build/extracted/{cell}.folded.spice"

[[bench]]
name = "bias_startup"
deck = "bench/bias_startup.spice"

[[spec]]
name = "bias_startup_slow"
figure = "bias_startup.i_min_pct"
min = 90
unit = "%"
about = "matis_bias alone, supply ramp"

[[spec]]
name = "reach_low_cold"
figure = "trim.f_min_mhz"
max = 201.2
unit = "MHz"
corners = ["fast_hot"]
at = {temp = 0, vdd = [1.08, 1.32]}
about = "code 0 at ff and 0 C"
