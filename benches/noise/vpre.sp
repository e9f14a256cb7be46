vpre noise from column_bias, clamp closed onto X as during reset tracking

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

* CLAMP LOAD
* clamp_n low and sample low, as from 2.5 to 17.5 ns of each frame
Xcore vdd 0 lo fd lo vdd vdd vbs sf pixel_core
Xcds vdd 0 sf lo vpre lo vdd vbs g cds_stage
Cg g 0 80f

.control
noise v(vpre) Vfd dec 100 1k 10g 1
setplot noise1
let total = integ(onoise_spectrum^2)
let last = length(total) - 1
let vpre_noise_uv = sqrt(total[last]) * 1e6
let below = total * (frequency le 20e3)
let vpre_below_20k_uv = sqrt(vecmax(below)) * 1e6
let index = mean(total lt 0.99 * total[last]) * length(total)
let vpre_f99_hz = frequency[index]
let vpre_band_low_hz = frequency[0]
let vpre_band_high_hz = frequency[last]
print vpre_noise_uv vpre_band_low_hz vpre_band_high_hz vpre_f99_hz vpre_below_20k_uv

.endc
.end
