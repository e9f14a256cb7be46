follower step response, every follower with its real source and load

.param vdd=1.8

* SUPPLY
Vdd vdd 0 {vdd}
Vlow lo 0 0
Vhigh hi 0 {vdd}

* PHOTODIODE MODEL
* A 0.1 fC packet is drawn from FD at 40 ns, about 40 mV at FD.
Vpin pin 0 1.6
Rpin pin pd 1k
Cpd pd 0 10f
Iph fd 0 pwl(0 0 40n 0 40.2n 100n 41.2n 100n 41.4n 0)

* CONTROLS, KIT BUFFERS
* Burst mode to 150 ns with sample, inv, wr_en and sel0 on, so that SF1, the
* CDS follower and the write follower each drive their full load. Readout
* from 150 ns: the bus is reset, and at 200 ns cell 0 is shared onto it,
* which steps the read follower.
* column_bias takes its own copy of bias_en, low for the first 5 ns as while idle before a
* burst, so that the column source's gate is set at the op point and then held. The sinks in
* the pixel are on from the start, so the followers begin settled.
Vrst rst_in 0 pwl(0 0 5n 0 5.1n {vdd})
Vclamp clamp_in 0 pwl(0 0 20n 0 20.1n {vdd})
Vbias bias_in 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
Vidle idle_in 0 pwl(0 0 5n 0 5.1n {vdd} 150n {vdd} 150.1n 0)
Vwr wr_in 0 pwl(0 {vdd} 145n {vdd} 145.1n 0)
Vbus bus_in 0 pwl(0 0 155n 0 155.1n {vdd} 175n {vdd} 175.1n 0)
Vsel sel_in 0 pwl(0 {vdd} 140n {vdd} 140.1n 0 200n 0 200.1n {vdd})
Xb1 rst_in 0 0 vdd vdd fd_rst_n sky130_fd_sc_hd__buf_2
Xb2 clamp_in 0 0 vdd vdd clamp_n sky130_fd_sc_hd__buf_2
Xb3 bias_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xb9 idle_in 0 0 vdd vdd bias_en_column sky130_fd_sc_hd__buf_2
Xb4 wr_in 0 0 vdd vdd wr_en sky130_fd_sc_hd__buf_2
Xb5 bus_in 0 0 vdd vdd bus_rst sky130_fd_sc_hd__buf_2
Xb6 sel_in 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
Xb7 hi 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xb8 lo 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* VPRE BUFFER LOAD STEP
* The clamp is closed in readout, so vpre carries its real load when a 1 uA step is drawn at
* 300 ns, about 15 mV through the buffer's output resistance.
Ivpre vpre 0 pwl(0 0 300n 0 300.2n 1u)

* PIXEL
Xcore vdd 0 pd fd off fd_rst_n bias_en vbs sf pixel_core
Xcds vdd 0 sf clamp_n vpre on bias_en vbs g cds_stage
Xamp vdd 0 g on on passive_amp
Xmem vdd 0 g sel0 off off off off off off off off off off off off off off off wr_en bus_rst bias_en on vbn col memory_bank
Xbias vdd 0 lo lo lo vdd bias_en_column vbn vbs vpre col column_bias
Ccol col 0 1p

.control
* A 0.05 ns step gives the overshoots of a 0.02 ns step within 0.015 points (tt) in 40 % of the time.
tran 0.05n 450n
wrdata followers.txt v(sf) v(xcds.fo) v(xmem.wf) v(col) v(vpre)
.endc
.end
