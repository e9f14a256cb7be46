name = "pixel_crossings"
kind = "models"
kit = "sky130"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = 0

[[corner]]
name = "tt_passives_high"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[spec]]
name = "amp_gain"
figure = "amp.gain"
min = 2.0
max = 3.5
about = "passive amplifier gain"

[[spec]]
name = "bias_startup"
figure = "startup.start_us"
max = 10
unit = "us"
about = "bias start-up after the supply ramp"

[[spec]]
name = "memory_headroom"
figure = "store.light_level_mv"
min = 200
unit = "mV"
about = "lowest stored light level"
corners = ["ss_cold"]
reason = "long bench"
