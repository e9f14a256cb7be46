kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = 70
res = "low"
cap = "low"

[[bench]]
name = "amp"
deck = "benches/amp_block.sp"

[[spec]]
name = "amp_gain"
figure = "amp.gain"
min = 2.0
max = 3.5
about = "passive amplifier gain, on the extracted layout"
