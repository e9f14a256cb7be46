.subckt cds_stage vdd gnd in clamp_n vpre sample bias_en vbs out

* COUPLING AND CLAMP
XCc x in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1  ; 100 fF, bottom plate on SF1's output so its parasitic stays off X
XCx x gnd sky130_fd_pr__cap_mim_m3_1 W=3.66 L=3.66 MF=1  ; 29 fF divider, FD to memory 1.873 at sf, 1.89 V, 0 C with the passives low, limit 1.9
XMcl x clamp_n vpre vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch pfet tt 1.6 V: 11 kOhm, keeps X under 5 fF

* CDS FOLLOWER (own p-well in deep n-well)
XMf vdd x fo fo sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; gmid nfet tt L=0.5 at 2.5 uA/um: gm/ID 15, Vgs 0.72 V; 25 uA for its noise on g

* SINK, 5 DEGENERATED UNITS
* The units are those of SF1's sink, so the sink has 0.2 of the follower's gm.
XMen fo bias_en sink gnd sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch nfet tt: 460 Ohm, 12 mV at 25 uA
XMs1 sink vbs s1 gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit, 5 uA, gm 34 uS cut to 17 uS by XMd1
XMs2 sink vbs s2 gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit, 5 uA
XMs3 sink vbs s3 gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit, 5 uA
XMs4 sink vbs s4 gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit, 5 uA
XMs5 sink vbs s5 gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit, 5 uA
XMd1 s1 vdd gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; degeneration in triode, about 20 kOhm, 0.1 V
XMd2 s2 vdd gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XMd1
XMd3 s3 vdd gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XMd1
XMd4 s4 vdd gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XMd1
XMd5 s5 vdd gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XMd1

* SAMPLE SWITCH
XMsa out sample fo fo sky130_fd_pr__nfet_01v8 W=3.5 L=1.5 ad=1.015 as=1.015 pd=7.58 ps=7.58  ; own p-well on fo, L=1.5 for a 0.63 V threshold at ss, W=3.5 so g's 170 fF settles from a full-scale frame

.ends cds_stage
