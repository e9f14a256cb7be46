* two parallel copies, a third device alone on the same nets at another length, and a
* device written as its two fingers
.subckt block vdd col vbp
XPC1 col vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC2 col vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPS col vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends block
