.subckt cds_stage vdd gnd in clamp_n vpre sample bias_en vbn out

* COUPLING AND CLAMP
XCc x in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1  ; 100 fF, bottom plate on SF1's output so its parasitic stays off X
XCx x gnd sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1  ; 34 fF divider, front gain near 0.77
XMcl x clamp_n vpre vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; switch pfet tt 1.6 V: 11 kOhm, keeps X under 5 fF

* CDS FOLLOWER (own p-well in deep n-well)
XMf vdd x fo fo sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; gmid nfet tt L=0.5 at 2.5 uA/um: gm/ID 15, Vgs 0.72 V

* SINK, 3 UNITS
* The unit sinks run at gm/ID 6.5, so the sink has 0.44 of the follower's gm.
XMen fo bias_en sink gnd sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch nfet tt: 460 Ohm, 7 mV at 15 uA
XMs1 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA
XMs2 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA
XMs3 sink vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit sink, 5 uA

* SAMPLE SWITCH
XMsa out sample fo fo sky130_fd_pr__nfet_01v8 W=2 L=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; own p-well on fo, L=1.5 for a 0.63 V threshold at ss, W=2 so g settles from a full-scale frame (tau 1.4 ns)

.ends cds_stage
