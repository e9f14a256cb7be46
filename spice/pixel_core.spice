.subckt pixel_core vdd gnd pd fd tx fd_rst_n bias_en vbn out

* TRANSFER AND RESET
XMtx fd tx pd gnd sky130_fd_pr__nfet_01v8 W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; L=0.5, off with the pinned diode above its channel
XMrst fd fd_rst_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; L=0.35, leaks 2 pA with FD 80 mV over vdd at ff 70 C, where L=0.15 leaked 0.4 nA

* FLOATING DIFFUSION
* FD is loaded on purpose. With only the junctions, the reset and TX feedthrough left FD
* 0.2 V above vdd, where the reset pfet leaks and the dark level drifts with frame time.
XCfd fd gnd sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1  ; 9 fF, feedthrough under 30 mV

* SOURCE FOLLOWER (own p-well in deep n-well)
XMsf vdd fd out out sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; gmid nfet tt L=0.5 at 5 uA/um: gm/ID 12; 25 uA, since its thermal noise at g falls as 1/gm

* SWITCHED SINK, 5 UNITS
XMen out bias_en sink gnd sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch nfet tt: 460 Ohm, 12 mV at 25 uA
XMs1 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA
XMs2 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA
XMs3 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA
XMs4 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA
XMs5 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA

* WIRING
Cwfd fd gnd 0.5f  ; wire estimate
Cwout out gnd 2f  ; wire estimate
.ends pixel_core
