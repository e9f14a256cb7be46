.subckt column_bias vdd gnd
r1 vdd gnd 1meg
.ends
