* the memory bank is missing
.subckt cds_stage vdd gnd in
C0 in gnd 1e-15
.ends
.subckt passive_amp vdd gnd g
.ends
