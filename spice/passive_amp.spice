.subckt passive_amp vdd gnd g inv dep_n

* VARACTOR
XMvar sd g sd gnd sky130_fd_pr__nfet_01v8 W=3.85 L=2 m=2 ad=1.117 as=1.117 pd=8.28 ps=8.28  ; two fingers, 128 fF of oxide, so that its swing outweighs the capacitance on g that depletion leaves
XCp g gnd sky130_fd_pr__cap_mim_m3_1 W=4.1 L=4.1 MF=1  ; 36 fF, sets G near 2.15 (tt) with the cell's wiring, and with the varactor the sampling capacitance on g

* SOURCE-DRAIN SWITCHES
XMinv sd inv gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch nfet tt 0.2 V: 960 Ohm
XMdep sd dep_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch pfet tt 1.8 V: 3.6 kOhm, empties the channel in 2 ns

.ends passive_amp
