memory cell droop over a 2 us hold, the bus reset to gnd as in readout

.param vdd=1.8

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vlow lo 0 0
Xbias vdd 0 lo lo lo vdd bias_en vbn vbs vpre col column_bias
Vcol col 0 1.2

* WRITE LEVEL ON G, THROUGH THE SAMPLING NODE IMPEDANCE
* Cell 0 takes the dark level and cell 1 the light level. The write follower is then turned
* off and the bus held at gnd for 2 us, which puts the most voltage across the cell switches.
Vg gd 0 pwl(0 1.55 40n 1.55 40.5n 1.15)
Rg gd g 2k
Cg g 0 100f

* CONTROLS, KIT BUFFERS
Vsel0 sel0_in 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
Vsel1 sel1_in 0 pwl(0 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0)
Vwr wr_in 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
Vbias bias_in 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
Vrst rst_in 0 pwl(0 0 85n 0 85.1n {vdd})
Xb0 sel0_in 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
Xb1 sel1_in 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
Xb2 wr_in 0 0 vdd vdd wr_en sky130_fd_sc_hd__buf_2
Xb3 bias_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xb4 rst_in 0 0 vdd vdd bus_rst sky130_fd_sc_hd__buf_2

Xmem vdd 0 g sel0 sel1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo wr_en bus_rst bias_en lo vbn col memory_bank

.control
tran 1n 2100n
meas tran cell0_start find v(xmem.m0) at=100n
meas tran cell0_end find v(xmem.m0) at=2100n
meas tran cell1_start find v(xmem.m1) at=100n
meas tran cell1_end find v(xmem.m1) at=2100n
meas tran bus_hold find v(xmem.bus) at=2000n
let droop_dark_mv = abs(cell0_end - cell0_start) * 1000
let droop_light_mv = abs(cell1_end - cell1_start) * 1000
let droop_mv = max(droop_dark_mv, droop_light_mv)
print droop_dark_mv droop_light_mv droop_mv cell0_start cell1_start
.endc
.end
