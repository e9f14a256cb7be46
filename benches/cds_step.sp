CDS follower step response on its own layout, with SF1's output resistance and the burst load on g

.param vdd=1.8

* SUPPLY AND BIAS
* vbs and vpre are sources at the levels column_bias gave at tt in a schematic run, vpre behind
* about its buffer's output resistance, so that only this block's layout is judged.
Vdd vdd 0 {vdd}
Vvbs vbs_s 0 1.0
Rvbs vbs_s vbs 10k
Cvbs vbs 0 100f
Vvpre vpre_s 0 1.547
Rvpre vpre_s vpre 15k
Cvpre vpre 0 100f

* INPUT, SF1 OUTPUT THROUGH ITS OUTPUT RESISTANCE
* A 40 mV fall at 40 ns and the same rise at 140 ns.
Vin ind 0 pwl(0 1.1 40n 1.1 40.2n 1.06 140n 1.06 140.2n 1.1)
Rin ind in 3.3k  ; 1/gm of SF1 at 25 uA
Cin in 0 2f

* CONTROLS, KIT BUFFERS
* The clamp opens at 20 ns, and sample and bias_en stay on as in the burst.
Vclamp clamp_in 0 pwl(0 0 20n 0 20.1n {vdd})
Xb1 clamp_in 0 0 vdd vdd clamp_n sky130_fd_sc_hd__buf_2
Xb2 vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2

* LOAD ON G
* passive_amp with its varactor inverted (inv on, sd at gnd through XMinv), and the write
* follower of memory_bank with its 20 uA sink and the bus through the write switch. The
* sizes are copies of spice/passive_amp.spice and spice/memory_bank.spice and must follow them.
XMvar sd g sd 0 sky130_fd_pr__nfet_01v8 W=3.85 L=2 m=2 ad=1.117 as=1.117 pd=8.28 ps=8.28
XCp g 0 sky130_fd_pr__cap_mim_m3_1 W=4.1 L=4.1 MF=1
XMinv sd on 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwf vdd g wf wf sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Iwf wf 0 20u
Cbus wf 0 40f

Xcds vdd 0 in clamp_n vpre on on vbs g cds_stage

.control
set num_threads=1
tran 0.02n 240n
meas tran fall_before avg v(xcds.fo) from=30n to=40n
meas tran fall_after avg v(xcds.fo) from=130n to=140n
meas tran fall_low min v(xcds.fo) from=40n to=140n
meas tran rise_after avg v(xcds.fo) from=230n to=240n
meas tran rise_high max v(xcds.fo) from=140n to=240n
let fall_pct = 100 * (fall_after - fall_low) / (fall_before - fall_after)
let rise_pct = 100 * (rise_high - rise_after) / (rise_after - fall_after)
let overshoot_pct = max(0, max(fall_pct, rise_pct))
let step_mv = 1000 * (fall_before - fall_after)
print overshoot_pct fall_pct rise_pct step_mv
.endc
.end
