bias line noise from column_bias (vpre, vbn and vbs) into a memory cell

.param vdd=1.8
* KLU breaks .noise, so the solver is named
.options sparse

* BOOST
* The sample switch's release and the varactor boost are a noiseless source of their gain
* around the boosted dark level.
.param boost=2.2 boosted=1.5

* X CAPACITANCE, SET BY THE FIRST RUN BELOW
.param x_cap=100f

* SUPPLY, TRIM CODE 8, BURST BIAS
Vdd vdd 0 {vdd}
Vlow lo 0 0
Vfd fd_dc 0 {vdd} ac 1
Xbias vdd 0 lo lo lo vdd vdd vbn vbs vpre col column_bias
Ccol col 0 1p

* NOISELESS COPIES OF THE BIAS LINES
Rquiet vbn vbn_quiet 1e12 noisy=0
Cquiet vbn_quiet 0 1
Rquiet2 vpre vpre_quiet 1e12 noisy=0
Cquiet2 vpre_quiet 0 1
Rquiet3 vbs vbs_quiet 1e12 noisy=0
Cquiet3 vbs_quiet 0 1

* SAMPLE AND WRITE CHAIN
* Sampling and writing are 20 ns apart, close enough that the bias noise is the same in both.
* SF1's sink stays on the quiet copy of vbs, because vbs is filtered at 80 kHz and the clamp
* takes its noise out of the sample. X floats, and the vpre it took at clamp release is put on
* it as a noiseless charge, x_cap times vpre_x, so that X still answers the follower's own
* changes through its Cgs. FD floats as in the burst, each chain's own behind a noiseless
* 1 GOhm to its DC level.
.subckt chain vdd fd_dc vbn vbs vbs_quiet vpre_x vpre cell
Rfd fd_dc fd 1e9 noisy=0
Xcore vdd 0 0 fd 0 vdd vdd vbs_quiet sf pixel_core
Xcds vdd 0 sf vdd vpre vdd vdd vbs g cds_stage
Rhold xcds.x vpre 1e10 noisy=0
Ecopy copy 0 vpre_x 0 1
Ccopy copy meter {x_cap}
Vmeter meter 0 0
Finject 0 xcds.x Vmeter 1
Xamp vdd 0 g vdd vdd passive_amp
Rg g g_quiet 1e12 noisy=0
Cg g_quiet 0 1
Bboost boosted 0 v={boosted} + {boost} * (v(g) - v(g_quiet))
Xmem vdd 0 boosted vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 vdd 0 vbn col memory_bank
Ccol col 0 1p
Rcell xmem.m0 cell 1 noisy=0
.ends chain

* One line noisy at a time, then all three, which is the counted term.
Xvpre vdd fd_dc vbn_quiet vbs_quiet vbs_quiet vpre vpre cell_vpre chain
Xvbn vdd fd_dc vbn vbs_quiet vbs_quiet vpre_quiet vpre cell_vbn chain
Xvbs vdd fd_dc vbn_quiet vbs vbs_quiet vpre_quiet vpre cell_vbs chain
Xall vdd fd_dc vbn vbs vbs_quiet vpre vpre cell_all chain
Xquiet vdd fd_dc vbn_quiet vbs_quiet vbs_quiet vpre_quiet vpre cell_quiet chain
Iprobe_x 0 xquiet.xcds.x dc 0 ac 0

.control
* X CAPACITANCE AT 10 MHZ
alter @vfd[acmag] = 0
alter @iprobe_x[acmag] = 1
ac lin 1 10meg 10meg
let x_cap_ff = 1e15 / (2 * pi * 1e7 * mag(v(xquiet.xcds.x)))
print x_cap_ff
let capacitance = x_cap_ff * 1e-15
set capacitance = "$&capacitance"
alterparam x_cap = $capacitance
reset

* BIAS LINES
noise v(vbn) Vfd dec 100 1k 10g 1
setplot noise2
let vbn_noise_uv = onoise_total * 1e6
print vbn_noise_uv
noise v(vbs) Vfd dec 100 1k 10g 1
setplot noise4
let vbs_noise_uv = onoise_total * 1e6
print vbs_noise_uv

* CELL WITH AND WITHOUT BIAS NOISE
noise v(cell_vpre) Vfd dec 100 1k 10g 1
setplot noise6
let with_vpre = onoise_total
noise v(cell_vbn) Vfd dec 100 1k 10g 1
setplot noise8
let with_vbn = onoise_total
noise v(cell_vbs) Vfd dec 100 1k 10g 1
setplot noise10
let with_vbs = onoise_total
noise v(cell_all) Vfd dec 100 1k 10g 1
setplot noise12
let with_all = onoise_total
noise v(cell_quiet) Vfd dec 100 1k 10g 1
setplot noise14
let vpre_cell_uv = sqrt(noise6.with_vpre^2 - onoise_total^2) * 1e6
let vbn_cell_uv = sqrt(noise8.with_vbn^2 - onoise_total^2) * 1e6
let vbs_cell_uv = sqrt(noise10.with_vbs^2 - onoise_total^2) * 1e6
let bias_cell_uv = sqrt(noise12.with_all^2 - onoise_total^2) * 1e6
let vbn_band_low_hz = 1e3
let vbn_band_high_hz = 1e10
print vpre_cell_uv vbn_cell_uv vbs_cell_uv bias_cell_uv vbn_band_low_hz vbn_band_high_hz
.endc
.end
