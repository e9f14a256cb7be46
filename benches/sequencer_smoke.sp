ascura burst sequencer drive, one burst and readout through the line buffers

.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/burst_sequencer.vvp"] delay=100p
.include sequencer_drive.inc

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vrst rst_n 0 PWL(0 0 20n 0 20.1n {vdd})
Vstart start 0 PWL(0 0 51n 0 51.1n {vdd} 71n {vdd} 71.1n 0)

.save v(busy) v(tx) v(sample) v(inv) v(dep_n) v(sel0) v(sel15) v(wr_en) v(col_en) v(bus_rst_n) v(done)
.tran 1n 2.55u

* EDGES
* Times are from the rising edge of busy, which is frame 0's start. Each search begins at 51 ns,
* when start rises, to skip the power-up edges of dep_n and bus_rst_n.
.meas tran t0 when v(busy)='vdd/2' rise=1 td=51n
.meas tran t_tx_rise when v(tx)='vdd/2' rise=1 td=51n
.meas tran t_sample_fall when v(sample)='vdd/2' fall=1 td=51n
.meas tran t_inv_fall when v(inv)='vdd/2' fall=1 td=51n
.meas tran t_dep_n_fall when v(dep_n)='vdd/2' fall=1 td=51n
.meas tran t_sel0_fall when v(sel0)='vdd/2' fall=1 td=51n
.meas tran t_dep_n_rise when v(dep_n)='vdd/2' rise=1 td=51n
.meas tran t_sel15_rise when v(sel15)='vdd/2' rise=1 td=51n
.meas tran t_sel15_fall when v(sel15)='vdd/2' fall=1 td=51n
.meas tran t_wr_en_fall when v(wr_en)='vdd/2' fall=1 td=51n
.meas tran t_col_en_rise when v(col_en)='vdd/2' rise=1 td=51n
.meas tran t_bus_rst_n_rise when v(bus_rst_n)='vdd/2' rise=1 td=51n
.meas tran t_done_rise when v(done)='vdd/2' rise=1 td=51n

.meas tran burst_start_ns param='t0*1e9'
.meas tran tx_rise_ns param='(t_tx_rise-t0)*1e9'
.meas tran sample_fall_ns param='(t_sample_fall-t0)*1e9'
.meas tran inv_fall_ns param='(t_inv_fall-t0)*1e9'
.meas tran dep_n_fall_ns param='(t_dep_n_fall-t0)*1e9'
.meas tran sel0_fall_ns param='(t_sel0_fall-t0)*1e9'
.meas tran dep_n_rise_ns param='(t_dep_n_rise-t0)*1e9'
.meas tran sel15_burst_ns param='(t_sel15_fall-t_sel15_rise)*1e9'
.meas tran wr_en_fall_ns param='(t_wr_en_fall-t0)*1e9'
.meas tran col_en_rise_ns param='(t_col_en_rise-t0)*1e9'
.meas tran bus_rst_n_rise_ns param='(t_bus_rst_n_rise-t0)*1e9'
.meas tran done_rise_ns param='(t_done_rise-t0)*1e9'

.end
