SF1 noise through the coupling capacitor, sampled at clamp release and at sample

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
Vclamp clamp_n 0 {vdd}
Vsample sample 0 {vdd}
Vinv inv 0 {vdd}

* PIXEL FRONT
Xcore vdd 0 lo fd lo vdd vdd vbs sf pixel_core
Xcds vdd 0 sf clamp_n vpre sample vdd vbs g cds_stage
Xamp vdd 0 g inv vdd passive_amp
Xmem vdd 0 g lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd lo vdd lo vbn col memory_bank

* X floats once the clamp opens. A noiseless 10 GOhm holds it at vpre for the op point.
Rhold xcds.x vpre 1e10 noisy=0

.control
* clamp release at 17.5 ns to sample release at 40 ns
let delay = 22.5e-9
set sources = ( xcore.xmsf xcore.xmen xcore.xms1 xcore.xms2 xcore.xms3 xcore.xms4 xcore.xms5 xcore.xmd1 xcore.xmd2 xcore.xmd3 xcore.xmd4 xcore.xmd5 )

* SF1 AND ITS SINK, CLAMP OPEN
noise v(sf) Vfd dec 100 1k 10g 1
setplot noise1
let open_sf = 0 * frequency
foreach device $sources
  let open_sf = open_sf + onoise.m.{$device}.msky130_fd_pr__nfet_01v8^2
end
noise v(xcds.x) Vfd dec 100 1k 10g 1
setplot noise3
let open_x = 0 * frequency
foreach device $sources
  let open_x = open_x + onoise.m.{$device}.msky130_fd_pr__nfet_01v8^2
end
noise v(g) Vfd dec 100 1k 10g 1
setplot noise5
let open_g = 0 * frequency
foreach device $sources
  let open_g = open_g + onoise.m.{$device}.msky130_fd_pr__nfet_01v8^2
end

* CLAMP CLOSED, SAMPLE OPEN
alter vclamp dc = 0
alter vsample dc = 0
noise v(sf) Vfd dec 100 1k 10g 1
setplot noise7
let closed_sf = 0 * frequency
foreach device $sources
  let closed_sf = closed_sf + onoise.m.{$device}.msky130_fd_pr__nfet_01v8^2
end
noise v(xcds.x) Vfd dec 100 1k 10g 1
setplot noise9
let closed_x = 0 * frequency
foreach device $sources
  let closed_x = closed_x + onoise.m.{$device}.msky130_fd_pr__nfet_01v8^2
end

* CLAMP RELEASE MINUS SAMPLE RELEASE
* X keeps -divider * sf at clamp release, low-passed by the clamp's own RC, which is the part
* of divider * sf that the closed clamp has not yet passed to X. g takes the sf noise at sample
* release through the divider, the follower and the switch. Filter phases are taken as zero
* next to the 22.5 ns between the two samples.
let divider = sqrt(noise3.open_x[0] / noise1.open_sf[0])
let follower = sqrt(noise5.open_g[0] / noise3.open_x[0])
let reference = divider^2 * noise7.closed_sf - closed_x
let reference = reference * (reference gt 0)
let difference = noise5.open_g + follower^2 * reference - 2 * follower * sqrt(noise5.open_g * reference) * cos(2 * pi * frequency * delay)
let total = integ(difference)
let sf1_noise_uv = sqrt(total[length(total) - 1]) * 1e6
let sample_only = integ(noise5.open_g)
let sf1_sample_only_uv = sqrt(sample_only[length(sample_only) - 1]) * 1e6
let release_only = integ(follower^2 * reference)
let sf1_release_only_uv = sqrt(release_only[length(release_only) - 1]) * 1e6
let sf1_band_low_hz = frequency[0]
let sf1_band_high_hz = frequency[length(frequency) - 1]
print sf1_noise_uv sf1_sample_only_uv sf1_release_only_uv sf1_band_low_hz sf1_band_high_hz divider follower
.endc
.end
