* the same block extracted: the follower as two fingers, drains and sources swapped
.subckt block vdd gnd in out vbn
X0 in gnd sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 gnd vbn out gnd sky130_fd_pr__nfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=2
X2 out in vdd out sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X3 vdd in out out sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X4 out vbn gnd gnd sky130_fd_pr__nfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=2
C0 out gnd 1.2e-15
.ends
