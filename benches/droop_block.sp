memory cell droop over a 2 us hold on the memory bank's own layout, stored level against the bus level

.param vdd=1.8

* SUPPLY AND BIAS
* vbn is a source at the level column_bias gave at ff and 70 C in a schematic run, so that
* only this block's layout is judged. The column rests at vdd in the burst, where the column
* source is in triode and col_en is low.
Vdd vdd 0 {vdd}
Vlow lo 0 0
Vvbn vbn_s 0 0.864
Rvbn vbn_s vbn 10k
Cvbn vbn 0 100f
Vbias_en bias_en 0 {vdd}
Vcol col 0 {vdd}

* WRITE LEVEL ON G, THROUGH THE SAMPLING NODE IMPEDANCE
* Cell 0 takes the dark level and cell 1 the light level. The bus then sits
* at the light sampling level for 2 us, then at the dark level for 2 us.
Vg gd 0 pwl(0 1.48 40n 1.48 40.5n 1.05 80n 1.05 80.5n 0.77 2100n 0.77 2100.5n 1.48)
Rg gd g 2k
Cg g 0 100f

* CONTROLS, KIT BUFFERS
Vsel0 sel0_in 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
Vsel1 sel1_in 0 pwl(0 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0)
Xb0 sel0_in 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
Xb1 sel1_in 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2

* write switch closed, bus reset and read enable open
Xmem vdd 0 g sel0 sel1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd lo bias_en lo vbn col memory_bank

.control
set num_threads=1
tran 1n 4100n
meas tran cell0_start find v(xmem.m0) at=100n
meas tran cell0_end find v(xmem.m0) at=2100n
meas tran cell1_start find v(xmem.m1) at=2100n
meas tran cell1_end find v(xmem.m1) at=4100n
meas tran bus_low find v(xmem.bus) at=2000n
meas tran bus_high find v(xmem.bus) at=4000n
let droop_dark_mv = abs(cell0_end - cell0_start) * 1000
let droop_light_mv = abs(cell1_end - cell1_start) * 1000
let droop_mv = max(droop_dark_mv, droop_light_mv)
print droop_dark_mv droop_light_mv droop_mv
.endc
.end
