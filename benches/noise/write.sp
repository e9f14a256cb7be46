write follower noise on a memory cell, through the bus switch and the cell switch

.param vdd=1.8
* KLU breaks .noise, so the solver is named
.options sparse

* SUPPLY, TRIM CODE 8, BURST BIAS
Vdd vdd 0 {vdd}
Vlow lo 0 0
Xbias vdd 0 lo lo lo vdd vdd vbn vbs vpre col column_bias
Ccol col 0 1p

* BOOSTED DARK LEVEL ON G
Vg g 0 1.5 ac 1

* CONTROLS, WRITE WINDOW OF CELL 0
Vsel0 sel0 0 {vdd}

Xmem vdd 0 g sel0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd lo vdd lo vbn col memory_bank

* CAPACITANCE PROBE
Iprobe_cell 0 xmem.m0 dc 0 ac 0

.control
noise v(xmem.m0) Vg dec 100 1k 10g 1
setplot noise1
let follower = 0 * frequency
foreach device xmem.xmwf xmem.xmen xmem.xms1 xmem.xms2 xmem.xms3 xmem.xms4
  let follower = follower + onoise.m.{$device}.msky130_fd_pr__nfet_01v8^2
end
let switches = onoise.m.xmem.xmwr.msky130_fd_pr__nfet_01v8^2 + onoise.m.xmem.xmc0.msky130_fd_pr__nfet_01v8^2
let follower_total = integ(follower)
let switch_total = integ(switches)
let write_noise_uv = sqrt(follower_total[length(follower_total) - 1]) * 1e6
let write_switches_uv = sqrt(switch_total[length(switch_total) - 1]) * 1e6
let index = mean(follower_total lt 0.99 * follower_total[length(follower_total) - 1]) * length(follower_total)
let write_f99_hz = frequency[index]
let write_band_low_hz = frequency[0]
let write_band_high_hz = frequency[length(frequency) - 1]
print write_noise_uv write_band_low_hz write_band_high_hz write_f99_hz write_switches_uv

* WRITE GAIN AT 1 MHZ
ac lin 1 1meg 1meg
let write_gain = mag(v(xmem.m0))
print write_gain

* CELL CAPACITANCE ONCE ITS SWITCH OPENS, AT 10 MHZ
alter @vg[acmag] = 0
alter vsel0 dc = 0
alter @iprobe_cell[acmag] = 1
ac lin 1 10meg 10meg
let cell_cap_ff = 1e15 / (2 * pi * 1e7 * mag(v(xmem.m0)))
print cell_cap_ff
.endc
.end
