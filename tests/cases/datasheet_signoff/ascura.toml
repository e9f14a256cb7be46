include = "tests/cases/datasheet_signoff/ascura.limits.toml"

[[bench]]
name = "store"
command = "python3 benches/store.py"

# OWN ROWS
[[spec]]
name = "cell_overdrive_low_supply"
figure = "store.cell_overdrive_mv"
min = 100
unit = "mV"
about = "cell switch overdrive, fast corner at the low supply"
corners = ["ff"]
at = {vdd = 1.71}
reason = "the dark level is highest against the switch gate at ff with 1.71 V"
