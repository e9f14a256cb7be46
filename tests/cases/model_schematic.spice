* a follower drawn as one device and its sink as two units
.subckt block vdd gnd in out vbn
XMf vdd in out out sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; W=9 L=0.5 in a comment
XMs1 out vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 out vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCc in gnd sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
.ends block
