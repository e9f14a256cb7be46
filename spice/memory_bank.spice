.subckt memory_bank vdd gnd in sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wr_en bus_rst_n bias_en vbn col

* WRITE FOLLOWER
XMwf vdd in wf gnd sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; gmid nfet tt L=0.15 at 2.5 uA/um: gm/ID 18, Vgs 0.69 V keeps the dark level near 0.7 V

* SWITCHED SINK, 4 UNITS
XMen wf bias_en sink gnd sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch nfet tt: 460 Ohm, 9 mV at 20 uA
XMs1 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA
XMs2 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA
XMs3 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA
XMs4 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA

* BUS SWITCH AND RESET
XMwr bus wr_en wf gnd sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch nfet tt 0.7 V: 1.2 kOhm
XMbr bus bus_rst_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch pfet tt 1.8 V: 3.6 kOhm, resets the bus in 20 ns

* CELLS
XMc0 bus sel0 m0 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc0 m0 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc1 bus sel1 m1 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc1 m1 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc2 bus sel2 m2 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc2 m2 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc3 bus sel3 m3 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc3 m3 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc4 bus sel4 m4 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc4 m4 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc5 bus sel5 m5 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc5 m5 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc6 bus sel6 m6 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc6 m6 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc7 bus sel7 m7 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc7 m7 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc8 bus sel8 m8 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc8 m8 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc9 bus sel9 m9 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc9 m9 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc10 bus sel10 m10 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc10 m10 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc11 bus sel11 m11 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc11 m11 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc12 bus sel12 m12 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc12 m12 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc13 bus sel13 m13 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc13 m13 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc14 bus sel14 m14 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc14 m14 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF
XMc15 bus sel15 m15 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch nfet tt 0.7 V: 16 kOhm, 1.2 fC of channel, so injection adds 4 % of gain
XCc15 m15 gnd sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1  ; 20 fF

* READ FOLLOWER (own p-well in deep n-well)
XMrf vdd bus col col sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; gmid nfet tt L=0.5 at 5 uA/um: gm/ID 12, drives the column at 10 uA

* WIRING
Cwbus bus gnd 15f  ; wire estimate, 16 cells along metal 2
Cwwf wf gnd 2f  ; wire estimate
Cwin in gnd 1f  ; wire estimate
Cwcol col gnd 20f  ; wire estimate, column line
.ends memory_bank
