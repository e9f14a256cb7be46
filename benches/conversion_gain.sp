Conversion gain at FD on the extracted pixel_core, from a known charge drawn while TX is on

.param vdd=1.8 q=0.85f

* SUPPLY AND BIAS
* vbs is a source at the level column_bias gave at tt, behind about its output resistance,
* and vpre the same behind its buffer's, so that only this block's layout is judged.
Vdd vdd 0 {vdd}
Vvbs vbs_s 0 1.0
Rvbs vbs_s vbs 10k
Cvbs vbs 0 100f
Vvpre vpre_s 0 1.547
Rvpre vpre_s vpre 15k
Cvpre vpre 0 100f

* PHOTODIODE MODEL
* pd is held at its pinning level, and the charge packet is drawn from FD while tx is high.
* Vq carries the packet, so that the charge is measured rather than assumed.
Vpin pin 0 1.6
Rpin pin pd 1k
Cpd pd 0 10f
Bph packet 0 i={q/10n}*min(max((v(tx)-0.3*vdd)/(0.4*vdd),0),1)
Vq fd packet 0

* CONTROLS, KIT BUFFERS
* One burst frame from 0: FD in reset for the first 2.5 ns and tx high from 20 to 30 ns.
Vrst rst_in 0 pwl(0 0 2.5n 0 2.6n {vdd})
Vtx tx_in 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
Xb1 rst_in 0 0 vdd vdd fd_rst_n sky130_fd_sc_hd__buf_2
Xb2 tx_in 0 0 vdd vdd tx sky130_fd_sc_hd__buf_2
Xb3 vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xb4 0 0 0 vdd vdd clamp_n sky130_fd_sc_hd__buf_2

* LOAD ON OUT
* cds_stage's coupling capacitor and clamp, the clamp held on. The sizes are copies of
* spice/cds_stage.spice and must follow it.
XCc x out sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMcl x clamp_n vpre vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

Xcore vdd 0 pd fd tx fd_rst_n on vbs out pixel_core

.control
set num_threads=1
save v(fd) i(vq)

* DARK
alterparam q=0
reset
tran 0.01n 40n
meas tran dark_before find v(fd) at=19.5n
meas tran dark_after find v(fd) at=35n

* LIGHT
alterparam q=0.85f
reset
tran 0.01n 40n
meas tran light_before find v(fd) at=19.5n
meas tran light_after find v(fd) at=35n
meas tran packet integ i(vq) from=19.5n to=35n

* FD's step, light minus dark, over the packet in electrons
let fd_step_mv = 1000 * ((light_before - light_after) - (tran1.dark_before - tran1.dark_after))
let charge_fc = packet * 1e15
let conversion_gain_uv_per_e = 1000 * fd_step_mv / (packet / 1.602176634e-19)
let fd_capacitance_ff = 1000 * charge_fc / fd_step_mv
print conversion_gain_uv_per_e fd_step_mv charge_fc fd_capacitance_ff
.endc
.end
