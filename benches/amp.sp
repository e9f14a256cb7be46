passive amplifier gain, driven by the CDS follower and loaded by the write follower

.param vdd=1.8
.param dstep=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vlow lo 0 0
Xbias vdd 0 lo lo vdd lo bias_en lo vbn vpre col column_bias
Vbias_en bias_en 0 {vdd}
Vcol col 0 0.6

* INPUT, SF1 OUTPUT LEVEL THROUGH ITS OUTPUT RESISTANCE
Vin ind 0 pwl(0 1.1 20n 1.1 30n {1.1-dstep})
Rin ind in 5k
Cin in 0 2f

* CONTROLS, KIT BUFFERS
Vclamp clamp_in 0 pwl(0 0 17.5n 0 17.6n {vdd})
Vsample sample_in 0 pwl(0 0 25n 0 25.1n {vdd} 40n {vdd} 40.1n 0)
Vinv inv_in 0 pwl(0 0 20n 0 20.1n {vdd} 42.5n {vdd} 42.6n 0)
Vdep dep_in 0 pwl(0 {vdd} 45n {vdd} 45.1n 0)
Xb1 clamp_in 0 0 vdd vdd clamp_n sky130_fd_sc_hd__buf_2
Xb2 sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xb3 inv_in 0 0 vdd vdd inv sky130_fd_sc_hd__buf_2
Xb4 dep_in 0 0 vdd vdd dep_n sky130_fd_sc_hd__buf_2

* STAGES
Xcds vdd 0 in clamp_n vpre sample bias_en vbn g cds_stage
Xamp vdd 0 g inv dep_n passive_amp
Xmem vdd 0 g lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd vdd bias_en vbn col memory_bank

.control
tran 0.05n 62n
meas tran g1_dark find v(g) at=39.9n
meas tran g2_dark find v(g) at=60n
alterparam dstep=0.155
reset
tran 0.05n 62n
meas tran g1_light find v(g) at=39.9n
meas tran g2_light find v(g) at=60n
let gain = (tran1.g2_dark - g2_light) / (tran1.g1_dark - g1_light)
let g1_step_mv = (tran1.g1_dark - g1_light) * 1000
print gain g1_step_mv
.endc
.end
