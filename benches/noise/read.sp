read follower and column source noise on the 1 pF column, after the three-sample decode

.param vdd=1.8
* KLU breaks .noise, so the solver is named
.options sparse
.csparam supply={vdd}

* SUPPLY, TRIM CODE 8, READOUT BIAS
Vdd vdd 0 {vdd}
Vlow lo 0 0
Xbias vdd 0 lo lo lo vdd lo vbn vbs vpre col column_bias
Ccol col 0 1p

* CONTROLS, CELL 0 SHARED ONTO THE BUS
Vsel0 sel0 0 {vdd}
Vrst bus_rst 0 0
Vin in 0 1.5

Xmem vdd 0 in sel0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo bus_rst lo vdd vbn col memory_bank

* SHARED DARK LEVEL
* The bus and the cell float while they share. A noiseless 10 GOhm to 0.3 V holds them for the
* op point, and the switches' leakage leaves them near 0.25 V, the dark level. Its pole is
* near 300 Hz.
Vshare share 0 0.3 ac 1
Rhold xmem.bus share 1e10 noisy=0

* CAPACITANCE PROBES
Iprobe_bus 0 xmem.bus dc 0 ac 0
Iprobe_cell 0 xmem.m0 dc 0 ac 0

.control
* DECODE
* S - A - (1 - k)(R - A) weights the column at the three samples by 1, -k and -(1 - k).
* A is taken 2 ns before bus_rst falls at 25 ns, R at 42 ns and S at 117 ns, 3 ns before sel
* falls, as the burst bench takes them, with its decode weight.
let share = 0.43
let to_a = 117e-9 - 23e-9
let to_r = 117e-9 - 42e-9

* SAMPLE S
noise v(col) Vshare dec 100 1k 10g 1
setplot noise1
let every = onoise_spectrum^2
let cell_switch = onoise.m.xmem.xmc0.msky130_fd_pr__nfet_01v8^2
let path = every - cell_switch
let phase_a = 2 * pi * frequency * const.to_a
let phase_r = 2 * pi * frequency * const.to_r
let k = const.share
let decode = 1 + k^2 + (1 - k)^2 - 2 * k * cos(phase_a) - 2 * (1 - k) * cos(phase_r) + 2 * k * (1 - k) * cos(phase_a - phase_r)
let single = integ(path)
let path_total = integ(path * decode)
let share_total = integ(cell_switch * decode)
let read_single_uv = sqrt(single[length(single) - 1]) * 1e6
let read_noise_uv = sqrt(path_total[length(path_total) - 1]) * 1e6
let share_noise_uv = sqrt(share_total[length(share_total) - 1]) * 1e6
let read_band_low_hz = frequency[0]
let read_band_high_hz = frequency[length(frequency) - 1]
print read_noise_uv read_single_uv share_noise_uv read_band_low_hz read_band_high_hz

* SAMPLE A, BUS RESET SWITCH ON
alter vsel0 dc = 0
alter vrst dc = const.supply
noise v(col) Vshare dec 100 1k 10g 1
setplot noise3
let reset = integ(onoise.m.xmem.xmbr.msky130_fd_pr__nfet_01v8^2)
let reset_live_uv = const.share * sqrt(reset[length(reset) - 1]) * 1e6
print reset_live_uv

* READ GAIN, BUS TO COLUMN
* The switches' leakage pulls on the bus against Rhold, so the bus moves by about 8 mV of the
* 10 mV step and the gain is taken over the bus's own change.
alter vrst dc = 0
alter vsel0 dc = const.supply
op
let column_low = v(col)
let bus_low = v(xmem.bus)
set column_low = "$&column_low"
set bus_low = "$&bus_low"
alter vshare dc = 0.31
op
let read_gain = (v(col) - $column_low) / (v(xmem.bus) - $bus_low)
print read_gain

* BUS AND CELL CAPACITANCE, SWITCHES OPEN, AT 100 KHZ
* The column follows the bus at this frequency, as it does while a cell shares, so the read
* follower's gate capacitance counts as the bus sees it then.
alter vsel0 dc = 0
alter @vshare[acmag] = 0
alter @iprobe_bus[acmag] = 1
ac lin 1 100k 100k
let bus_cap_ff = 1e15 / (2 * pi * 1e5 * mag(v(xmem.bus)))
set bus_cap_ff = "$&bus_cap_ff"
print bus_cap_ff
alter @iprobe_bus[acmag] = 0
alter @iprobe_cell[acmag] = 1
ac lin 1 100k 100k
let cell_cap_ff = 1e15 / (2 * pi * 1e5 * mag(v(xmem.m0)))
let share_k = cell_cap_ff / (cell_cap_ff + $bus_cap_ff)
print cell_cap_ff share_k
.endc
.end
