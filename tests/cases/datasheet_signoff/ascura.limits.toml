kind = "models"
kit = "sky130"

[models]
no_liberty = "a transistor-level pixel with no timing library"

# CORNERS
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

# ROWS
[[spec]]
name = "store_step"
figure = "store.step_error_mv"
max = 4
unit = "mV"
about = "worst error of a 0.4 V memory-node step over 16 frames"

[[spec]]
name = "store_step_mismatch"
figure = "store.step_error_mv"
max = 4
unit = "mV"
samples = 3
about = "the same with mismatch"

[[spec]]
name = "amp_gain"
figure = "amp.gain"
min = 2.0
max = 3.5
about = "passive amplifier gain"

[[spec]]
name = "fd_gain"
figure = "store.fd_gain"
min = 1.0
max = 2.0
about = "floating-diffusion-to-memory gain"

[[spec]]
name = "droop"
figure = "droop.droop_mv"
max = 10
unit = "mV"
about = "stored-value droop over 2 us"
corners = ["ff"]
reason = "the specification gives droop at the fast corner"

[[spec]]
name = "trim_error"
figure = "trim.trimmed_error_pct"
max = 10
unit = "%"
about = "trimmed bias current from target"

[[spec]]
name = "bias_spread_trimmed"
figure = "trim.trimmed_ua"
stretch = true
samples = 3
statistic = "sigma/mean"
about = "relative spread of the trimmed bias current, stated"

[[spec]]
name = "noise"
figure = "model.noise_uv"
max = 600
unit = "uV"
about = "noise referred to the floating diffusion"
corners = ["tt"]
reason = "the specification gives noise at 27 C"

[[spec]]
name = "noise_stretch"
figure = "model.noise_uv"
max = 450
unit = "uV"
stretch = true
about = "noise referred to the floating diffusion, stretch"
corners = ["tt"]

[[spec]]
name = "sequencer_bench"
figure = "sequencer.failures"
max = 0
about = "self-checking bench failures"
corners = ["tt"]
reason = "logic is judged by its own bench"

[[spec]]
name = "sequencer_setup"
figure = "sequencer_flow.setup_slack_ns"
min = 0
unit = "ns"
about = "worst setup slack"
corners = ["tt"]
reason = "the flow script times both library corners itself"
