.subckt memory_bank vdd gnd in sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wr_en bus_rst bias_en col_en vbn col

* WRITE FOLLOWER (own p-well in deep n-well)
XMwf vdd in wf wf sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; body on its source, gain near 1; W=16 keeps the light level 200 mV over gnd at ss, extracted

* SWITCHED SINK, 4 UNITS
XMen wf bias_en sink gnd sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch nfet tt: 460 Ohm, 9 mV at 20 uA
XMs1 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA
XMs2 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA
XMs3 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA
XMs4 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA

* BUS SWITCH AND RESET
XMwr bus wr_en wf gnd sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch nfet tt 0.7 V: 1.2 kOhm
XMbr bus bus_rst gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch nfet tt: 1 kOhm, resets the bus to gnd well inside 20 ns

* CELLS
XMc0 bus sel0 m0 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc0 m0 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF, bottom plate on gnd
XMc1 bus sel1 m1 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc1 m1 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc2 bus sel2 m2 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc2 m2 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc3 bus sel3 m3 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc3 m3 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc4 bus sel4 m4 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc4 m4 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc5 bus sel5 m5 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc5 m5 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc6 bus sel6 m6 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc6 m6 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc7 bus sel7 m7 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc7 m7 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc8 bus sel8 m8 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc8 m8 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc9 bus sel9 m9 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc9 m9 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc10 bus sel10 m10 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc10 m10 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc11 bus sel11 m11 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc11 m11 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc12 bus sel12 m12 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc12 m12 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc13 bus sel13 m13 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc13 m13 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc14 bus sel14 m14 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc14 m14 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc15 bus sel15 m15 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; as XMc0
XCc15 m15 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF

* BUS LOAD
* The bus has no capacitor of its own. Its wiring, the switch junctions and the follower's gate
* give about 27 fF, so k is about 0.45. A larger bus keeps the column lower but divides the
* read signal, and the read path's noise then counts for more at FD.

* READ FOLLOWER (own n-well on its source)
* col_en switches the follower's drain, where there is room, and not the column source.
XMrf rd bus col col sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; short and wide: Vsg 0.75 V at 20 uA (tt), 0.01 mV of settling left in the last 10 ns where W=9 L=0.5 left 0.2 mV
XMce rd col_en gnd gnd sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch nfet tt: 460 Ohm, 5 mV at 10 uA

.ends memory_bank
