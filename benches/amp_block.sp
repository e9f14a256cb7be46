passive amplifier gain on its own layout, sampled through the CDS stage's switch and loaded by a write follower

.param vdd=1.8
.param dstep=0

* SUPPLY
Vdd vdd 0 {vdd}

* CDS FOLLOWER OUTPUT
* A source behind the follower's output resistance (1/gm near 2.4 kOhm at 25 uA) stands in
* for cds_stage, so that only this block's layout is judged. Two frames: the first leaves g
* boosted, as every frame before it does, and the second is measured. The level falls by
* dstep during its transfer, 70 to 80 ns. XMsa and XMwf are copies of the sample switch in
* spice/cds_stage.spice and the write follower in spice/memory_bank.spice and must follow them.
Vfo fod 0 pwl(0 0.89 70n 0.89 80n {0.89-dstep})
Rfo fod fo 2.4k
XMsa g sample fo fo sky130_fd_pr__nfet_01v8 W=3.5 L=1.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* WRITE FOLLOWER LOAD
* The write follower of memory_bank with its 20 uA sink. Cbus stands for the bus and its
* MIM behind the closed write switch.
XMwf vdd g wf wf sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Iwf wf 0 20u
Cbus wf 0 40f

* CONTROLS, KIT BUFFERS
Vsample sample_in 0 pwl(0 0 25n 0 25.1n {vdd} 40n {vdd} 40.1n 0 75n 0 75.1n {vdd} 90n {vdd} 90.1n 0)
Vinv inv_in 0 pwl(0 0 20n 0 20.1n {vdd} 42.5n {vdd} 42.6n 0 70n 0 70.1n {vdd} 92.5n {vdd} 92.6n 0)
Vdep dep_in 0 pwl(0 {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 95n {vdd} 95.1n 0)
Xb1 sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xb2 inv_in 0 0 vdd vdd inv sky130_fd_sc_hd__buf_2
Xb3 dep_in 0 0 vdd vdd dep_n sky130_fd_sc_hd__buf_2

Xamp vdd 0 g inv dep_n passive_amp

.control
set num_threads=1
tran 0.05n 112n
meas tran g1_dark find v(g) at=89.9n
meas tran held_dark find v(g) at=94.5n
meas tran g2_dark find v(g) at=110n
alterparam dstep=0.125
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
