passive amplifier gain, driven by the CDS follower and loaded by the write follower

.param vdd=1.8
.param dstep=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vlow lo 0 0
Xbias vdd 0 lo lo lo vdd bias_en vbn vbs vpre col column_bias
Vbias_en bias_en 0 {vdd}
Vcol col 0 1.2

* INPUT, SF1 OUTPUT LEVEL THROUGH ITS OUTPUT RESISTANCE
* Two frames: the first leaves g boosted, as every frame before it does, and the
* second is measured. The step falls during its transfer, 70 to 80 ns.
Vin ind 0 pwl(0 1.1 70n 1.1 80n {1.1-dstep})
Rin ind in 3.3k  ; 1/gm of SF1 at 25 uA
Cin in 0 2f

* CONTROLS, KIT BUFFERS
Vclamp clamp_in 0 pwl(0 0 17.5n 0 17.6n {vdd} 50n {vdd} 50.1n 0 67.5n 0 67.6n {vdd})
Vsample sample_in 0 pwl(0 0 25n 0 25.1n {vdd} 40n {vdd} 40.1n 0 75n 0 75.1n {vdd} 90n {vdd} 90.1n 0)
Vinv inv_in 0 pwl(0 0 20n 0 20.1n {vdd} 42.5n {vdd} 42.6n 0 70n 0 70.1n {vdd} 92.5n {vdd} 92.6n 0)
Vdep dep_in 0 pwl(0 {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 95n {vdd} 95.1n 0)
Xb1 clamp_in 0 0 vdd vdd clamp_n sky130_fd_sc_hd__buf_2
Xb2 sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xb3 inv_in 0 0 vdd vdd inv sky130_fd_sc_hd__buf_2
Xb4 dep_in 0 0 vdd vdd dep_n sky130_fd_sc_hd__buf_2

* STAGES
Xcds vdd 0 in clamp_n vpre sample bias_en vbs g cds_stage
Xamp vdd 0 g inv dep_n passive_amp
Xmem vdd 0 g lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd lo bias_en lo vbn col memory_bank

.control
tran 0.05n 112n
meas tran g1_dark find v(g) at=89.9n
meas tran held_dark find v(g) at=94.5n
meas tran g2_dark find v(g) at=110n
alterparam dstep=0.155
reset
tran 0.05n 112n
meas tran g1_light find v(g) at=89.9n
meas tran held_light find v(g) at=94.5n
meas tran g2_light find v(g) at=110n

* The boost's gain is taken from g held, once sample and inv have opened (90 and 92.5 ns),
* to g depleted. The sample switch's signal-dependent injection as it opens is a gain of the
* CDS stage, the held step over the step that the switch drives at 89.9 ns.
let gain = (tran1.g2_dark - g2_light) / (tran1.held_dark - held_light)
let sample_gain = (tran1.held_dark - held_light) / (tran1.g1_dark - g1_light)
let g1_step_mv = (tran1.g1_dark - g1_light) * 1000
print gain sample_gain g1_step_mv
.endc
.end
