FD-to-memory and passive amplifier gains of the extracted pixel, from a dark and a light frame written into two cells

.param vdd=1.8 q=0.6f

* SUPPLY AND BIAS
* vbn, vbs and vpre are sources at the levels that column_bias's schematic gave at tt (trim
* code 8), behind about its output resistances, so that only the pixel's layout is judged. The
* drawn column_bias trims to code 9 there and puts vpre at 1.548 V. The column rests at
* vdd in the burst, where col_en is low.
Vdd vdd 0 {vdd}
Vlow lo 0 0
Vvbn vbn_s 0 0.879
Rvbn vbn_s vbn 10k
Cvbn vbn 0 100f
Vvbs vbs_s 0 1.0
Rvbs vbs_s vbs 10k
Cvbs vbs 0 100f
Vvpre vpre_s 0 1.547
Rvpre vpre_s vpre 15k
Cvpre vpre 0 100f
Vcol col 0 {vdd}

* PHOTODIODE MODEL
* pd is held at its pinning level, and the packet is drawn from FD while tx is high. Frame 0 is
* dark and frame 1 takes q, about 0.3 V at the memory node.
Vpin pin 0 1.6
Rpin pin pd 1k
Cpd pd 0 10f
Vlevel level 0 pwl(0 0 140n 0 140.1n 1)
Bph fd 0 i={q/10n}*v(level)*min(max((v(tx)-0.3*vdd)/(0.4*vdd),0),1)

* CONTROLS, KIT BUFFERS
* 40 ns of bias with FD in reset and X clamped, a flush frame from 40 ns that writes no cell,
* then frame 0 from 90 ns into cell 0 and frame 1 from 140 ns into cell 1, in 2.5 ns steps as
* the sequencer gives them. The bus is then reset to gnd, as at the readout's start, and the
* cells are read.
Vfd_rst_n fd_rst_n_in 0 pwl(0 0 42.5n 0 42.6n {vdd} 90n {vdd} 90.1n 0 92.5n 0 92.6n {vdd} 140n {vdd} 140.1n 0 142.5n 0 142.6n {vdd} 190n {vdd} 190.1n 0)
Vclamp_n clamp_n_in 0 pwl(0 0 57.5n 0 57.6n {vdd} 90n {vdd} 90.1n 0 107.5n 0 107.6n {vdd} 140n {vdd} 140.1n 0 157.5n 0 157.6n {vdd} 190n {vdd} 190.1n 0)
Vtx tx_in 0 pwl(0 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0)
Vinv inv_in 0 pwl(0 0 60n 0 60.1n {vdd} 82.5n {vdd} 82.6n 0 110n 0 110.1n {vdd} 132.5n {vdd} 132.6n 0 160n 0 160.1n {vdd} 182.5n {vdd} 182.6n 0)
Vsample sample_in 0 pwl(0 0 65n 0 65.1n {vdd} 80n {vdd} 80.1n 0 115n 0 115.1n {vdd} 130n {vdd} 130.1n 0 165n 0 165.1n {vdd} 180n {vdd} 180.1n 0)
Vdep_n dep_n_in 0 pwl(0 {vdd} 85n {vdd} 85.1n 0 105n 0 105.1n {vdd} 135n {vdd} 135.1n 0 155n 0 155.1n {vdd} 185n {vdd} 185.1n 0 205n 0 205.1n {vdd})
Vsel0 sel0_in 0 pwl(0 0 135n 0 135.1n {vdd} 152.5n {vdd} 152.6n 0)
Vsel1 sel1_in 0 pwl(0 0 185n 0 185.1n {vdd} 202.5n {vdd} 202.6n 0)
Vwr_en wr_en_in 0 pwl(0 {vdd} 207.5n {vdd} 207.6n 0)
Vbias_en bias_en_in 0 pwl(0 {vdd} 207.5n {vdd} 207.6n 0)
Vbus_rst bus_rst_in 0 pwl(0 0 210n 0 210.1n {vdd} 235n {vdd} 235.1n 0)
Xbuf_fd_rst_n fd_rst_n_in 0 0 vdd vdd fd_rst_n sky130_fd_sc_hd__buf_2
Xbuf_clamp_n clamp_n_in 0 0 vdd vdd clamp_n sky130_fd_sc_hd__buf_2
Xbuf_tx tx_in 0 0 vdd vdd tx sky130_fd_sc_hd__buf_2
Xbuf_inv inv_in 0 0 vdd vdd inv sky130_fd_sc_hd__buf_2
Xbuf_sample sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xbuf_dep_n dep_n_in 0 0 vdd vdd dep_n sky130_fd_sc_hd__buf_2
Xbuf_sel0 sel0_in 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
Xbuf_sel1 sel1_in 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
Xbuf_wr_en wr_en_in 0 0 vdd vdd wr_en sky130_fd_sc_hd__buf_2
Xbuf_bias_en bias_en_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xbuf_bus_rst bus_rst_in 0 0 vdd vdd bus_rst sky130_fd_sc_hd__buf_2

Xp vdd 0 pd fd tx fd_rst_n clamp_n sample inv dep_n sel0 sel1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ wr_en bus_rst bias_en lo vbn vbs vpre col pixel

.control
set num_threads=1
save v(fd) v(xp.g) v(xp.xmem_m0) v(xp.xmem_m1) v(xp.xmem_bus)
tran 0.05n 240n
meas tran dark_before find v(fd) at=109.5n
meas tran dark_after find v(fd) at=125n
meas tran light_before find v(fd) at=159.5n
meas tran light_after find v(fd) at=175n
meas tran held_dark find v(xp.g) at=134.5n
meas tran boosted_dark find v(xp.g) at=139.5n
meas tran held_light find v(xp.g) at=184.5n
meas tran boosted_light find v(xp.g) at=189.5n
meas tran stored_dark find v(xp.xmem_m0) at=232n
meas tran stored_light find v(xp.xmem_m1) at=232n
meas tran bus_reset find v(xp.xmem_bus) at=232n

* light minus dark, at FD and in memory
let fd_step_mv = 1000 * ((light_before - light_after) - (dark_before - dark_after))
let memory_step_mv = 1000 * (stored_dark - stored_light)
let fd_gain = memory_step_mv / fd_step_mv
let bus_reset_mv = 1000 * bus_reset

* the boost, on g with the cell's wiring, held 44.5 ns into the frame (sample and inv open)
* against 49.5 ns (depleted)
let amp_gain = (boosted_dark - boosted_light) / (held_dark - held_light)
print fd_gain amp_gain fd_step_mv memory_step_mv bus_reset_mv
.endc
.end
