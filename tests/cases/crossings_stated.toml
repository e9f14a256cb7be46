name = "pixel_crossings"
kind = "models"
kit = "sky130"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.71
temp = 0

[[corner]]
name = "ff_cold_high_supply_passives_low"
process = "ff"
vdd = 1.89
temp = 0
res = "low"
cap = "low"

[[spec]]
name = "fd_gain_margin"
figure = "store.fd_gain"
max = 1.9
about = "FD-to-memory gain"
corners = ["ff_cold_high_supply_passives_low"]
reason = "highest there"

[[spec]]
name = "dark_rise"
figure = "store.dark_rise_mv"
stretch = true
unit = "mV"
about = "rise of the stored dark level over frames 1 to 14, stated"
