* The including deck must supply vdd, drive the nets rst_n and start (0 to vdd), and give the
* model card sequencer_rtl. The card holds the path of the Icarus image, which ngspice lowers in
* case, so a plain deck names $ROOT (signoff links it into the run folder) and a command bench
* names a lowercase link in its own run folder:
*   .model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/burst_sequencer.vvp"] delay=100p
*   .model sequencer_rtl d_cosim simulation="ivlng" sim_args=["./burst_sequencer.vvp"] delay=100p

* CLOCK
* 200 MHz, rising at multiples of 5 ns. A digital source rather than a pulse through a bridge
* halves the run time, and leaves no analog clock net.
Aseq_clk 0 seq_clk seq_clock
.model seq_clock d_osc cntl_array=[-1 1] freq_array=[200meg 200meg] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p

* INPUT BRIDGES
Aseq_adc [rst_n start] [seq_rst_n seq_start] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* SEQUENCER IN ICARUS
* Net order is the bit order of burst_sequencer_cosim, most significant bit first.
Aseq_rtl [seq_clk seq_rst_n seq_start]
+ [seq_fd_rst_n seq_tx seq_clamp_n seq_sample seq_inv seq_dep_n
+  seq_sel15 seq_sel14 seq_sel13 seq_sel12 seq_sel11 seq_sel10 seq_sel9 seq_sel8
+  seq_sel7 seq_sel6 seq_sel5 seq_sel4 seq_sel3 seq_sel2 seq_sel1 seq_sel0
+  seq_wr_en seq_bus_rst seq_bias_en seq_col_en seq_busy seq_done] sequencer_rtl

* OUTPUT BRIDGES
Aseq_dac
+ [seq_fd_rst_n seq_tx seq_clamp_n seq_sample seq_inv seq_dep_n
+  seq_sel0 seq_sel1 seq_sel2 seq_sel3 seq_sel4 seq_sel5 seq_sel6 seq_sel7
+  seq_sel8 seq_sel9 seq_sel10 seq_sel11 seq_sel12 seq_sel13 seq_sel14 seq_sel15
+  seq_wr_en seq_bus_rst seq_bias_en seq_col_en seq_busy seq_done]
+ [seq_fd_rst_n_in seq_tx_in seq_clamp_n_in seq_sample_in seq_inv_in seq_dep_n_in
+  seq_sel0_in seq_sel1_in seq_sel2_in seq_sel3_in seq_sel4_in seq_sel5_in seq_sel6_in seq_sel7_in
+  seq_sel8_in seq_sel9_in seq_sel10_in seq_sel11_in seq_sel12_in seq_sel13_in seq_sel14_in seq_sel15_in
+  seq_wr_en_in seq_bus_rst_in seq_bias_en_in seq_col_en_in seq_busy_in seq_done_in] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* LINE BUFFERS
Xbuf_fd_rst_n seq_fd_rst_n_in 0 0 vdd vdd fd_rst_n sky130_fd_sc_hd__buf_2
Xbuf_tx seq_tx_in 0 0 vdd vdd tx sky130_fd_sc_hd__buf_2
Xbuf_clamp_n seq_clamp_n_in 0 0 vdd vdd clamp_n sky130_fd_sc_hd__buf_2
Xbuf_sample seq_sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xbuf_inv seq_inv_in 0 0 vdd vdd inv sky130_fd_sc_hd__buf_2
Xbuf_dep_n seq_dep_n_in 0 0 vdd vdd dep_n sky130_fd_sc_hd__buf_2
Xbuf_sel0 seq_sel0_in 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
Xbuf_sel1 seq_sel1_in 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
Xbuf_sel2 seq_sel2_in 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
Xbuf_sel3 seq_sel3_in 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_2
Xbuf_sel4 seq_sel4_in 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_2
Xbuf_sel5 seq_sel5_in 0 0 vdd vdd sel5 sky130_fd_sc_hd__buf_2
Xbuf_sel6 seq_sel6_in 0 0 vdd vdd sel6 sky130_fd_sc_hd__buf_2
Xbuf_sel7 seq_sel7_in 0 0 vdd vdd sel7 sky130_fd_sc_hd__buf_2
Xbuf_sel8 seq_sel8_in 0 0 vdd vdd sel8 sky130_fd_sc_hd__buf_2
Xbuf_sel9 seq_sel9_in 0 0 vdd vdd sel9 sky130_fd_sc_hd__buf_2
Xbuf_sel10 seq_sel10_in 0 0 vdd vdd sel10 sky130_fd_sc_hd__buf_2
Xbuf_sel11 seq_sel11_in 0 0 vdd vdd sel11 sky130_fd_sc_hd__buf_2
Xbuf_sel12 seq_sel12_in 0 0 vdd vdd sel12 sky130_fd_sc_hd__buf_2
Xbuf_sel13 seq_sel13_in 0 0 vdd vdd sel13 sky130_fd_sc_hd__buf_2
Xbuf_sel14 seq_sel14_in 0 0 vdd vdd sel14 sky130_fd_sc_hd__buf_2
Xbuf_sel15 seq_sel15_in 0 0 vdd vdd sel15 sky130_fd_sc_hd__buf_2
Xbuf_wr_en seq_wr_en_in 0 0 vdd vdd wr_en sky130_fd_sc_hd__buf_2
Xbuf_bus_rst seq_bus_rst_in 0 0 vdd vdd bus_rst sky130_fd_sc_hd__buf_2
Xbuf_bias_en seq_bias_en_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xbuf_col_en seq_col_en_in 0 0 vdd vdd col_en sky130_fd_sc_hd__buf_2
Xbuf_busy seq_busy_in 0 0 vdd vdd busy sky130_fd_sc_hd__buf_2
Xbuf_done seq_done_in 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
