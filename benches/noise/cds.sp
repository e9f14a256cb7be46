CDS follower noise on g, sampled through the sample switch

.param vdd=1.8
* KLU breaks .noise, so the solver is named
.options sparse

* SUPPLY, TRIM CODE 8, BURST BIAS
Vdd vdd 0 {vdd}
Vlow lo 0 0
* FD floats in the burst from the reset's opening to the sample's release, so SF1's gate
* follows its source through Cgs. A noiseless 1 GOhm holds FD at its DC level alone, with its
* pole near 40 kHz, far under the band that the samples keep.
Vfd fd_dc 0 {vdd} ac 1
Rfd fd_dc fd 1e9 noisy=0
Xbias vdd 0 lo lo lo vdd vdd vbn vbs vpre col column_bias
Ccol col 0 1p

* CONTROLS, SAMPLING WINDOW
* Clamp open, sample closed, varactor inverted, write follower on with no cell selected.
Vclamp clamp_n 0 {vdd}
Vsample sample 0 {vdd}
Vinv inv 0 {vdd}

* PIXEL FRONT
Xcore vdd 0 lo fd lo vdd vdd vbs sf pixel_core
Xcds vdd 0 sf clamp_n vpre sample vdd vbs g cds_stage
Xamp vdd 0 g inv vdd passive_amp
Xmem vdd 0 g lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd lo vdd lo vbn col memory_bank

* X floats once the clamp opens. A noiseless 10 GOhm holds it at vpre for the op point. Its
* pole is near 130 Hz, and the clamp's leakage moves X by about 1 mV (1 TOhm gave 87 mV).
Rhold xcds.x vpre 1e10 noisy=0

* CAPACITANCE PROBES
Iprobe_x 0 xcds.x dc 0 ac 0
Iprobe_g 0 g dc 0 ac 0

.control
noise v(g) Vfd dec 100 1k 10g 1
setplot noise1
let cds = 0 * frequency
foreach device xcds.xmf xcds.xmen xcds.xms1 xcds.xms2 xcds.xms3 xcds.xms4 xcds.xms5 xcds.xmd1 xcds.xmd2 xcds.xmd3 xcds.xmd4 xcds.xmd5
  let cds = cds + onoise.m.{$device}.msky130_fd_pr__nfet_01v8^2
end
let switch = onoise.m.xcds.xmsa.msky130_fd_pr__nfet_01v8^2
let cds_total = integ(cds)
let switch_total = integ(switch)
let cds_noise_uv = sqrt(cds_total[length(cds_total) - 1]) * 1e6
let sample_switch_uv = sqrt(switch_total[length(switch_total) - 1]) * 1e6
let index = mean(cds_total lt 0.99 * cds_total[length(cds_total) - 1]) * length(cds_total)
let cds_f99_hz = frequency[index]
let cds_band_low_hz = frequency[0]
let cds_band_high_hz = frequency[length(frequency) - 1]
print cds_noise_uv cds_band_low_hz cds_band_high_hz cds_f99_hz sample_switch_uv

* FRONT GAINS AT 1 MHZ, FD DRIVEN
alter rfd = 1
ac lin 1 1meg 1meg
let front_gain = mag(v(g))
let x_gain = mag(v(xcds.x))
let x_to_g_gain = front_gain / x_gain
print front_gain x_gain x_to_g_gain

* CAPACITANCE OF X AT CLAMP RELEASE AND OF G AT SAMPLE RELEASE, AT 10 MHZ
alter rfd = 1e9
alter @vfd[acmag] = 0
alter vsample dc = 0
alter @iprobe_x[acmag] = 1
ac lin 1 10meg 10meg
let x_cap_ff = 1e15 / (2 * pi * 1e7 * mag(v(xcds.x)))
print x_cap_ff
alter @iprobe_x[acmag] = 0
alter @iprobe_g[acmag] = 1
ac lin 1 10meg 10meg
let g_cap_ff = 1e15 / (2 * pi * 1e7 * mag(v(g)))
print g_cap_ff
.endc
.end
