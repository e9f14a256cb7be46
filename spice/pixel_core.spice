.subckt pixel_core vdd gnd pd fd tx fd_rst_n bias_en vbn out

* TRANSFER AND RESET
XMtx fd tx pd gnd sky130_fd_pr__nfet_01v8 W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; L=0.5 to keep TX leakage off FD
XMrst fd fd_rst_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, FD settles in 2.5 ns with little feedthrough

XCfd fd gnd sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1  ; 9 fF, keeps reset and TX feedthrough under 30 mV so FD stays near vdd

* SOURCE FOLLOWER (own p-well in deep n-well)
XMsf vdd fd out out sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; gm/ID 12 at 15 uA, 1/gm 0.55 ns into 100 fF

* SWITCHED SINK, 3 UNITS
XMen out bias_en sink gnd sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 30 mV drop at 15 uA
XMs1 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA
XMs2 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA
XMs3 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA

* WIRING
Cwfd fd gnd 0.5f  ; wire estimate
Cwout out gnd 2f  ; wire estimate
.ends pixel_core
