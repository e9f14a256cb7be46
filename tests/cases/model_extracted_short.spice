* the block extracted with one finger of its follower missing
.subckt block vdd gnd in out vbn
X1 gnd vbn out gnd sky130_fd_pr__nfet_01v8 w=1 l=2
X2 out in vdd out sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 out vbn gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2
.ends
