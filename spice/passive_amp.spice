.subckt passive_amp vdd gnd g inv dep_n

* VARACTOR
XMvar sd g sd gnd sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 67 fF of oxide, 55 fF inverted with its overlaps
XCp g gnd sky130_fd_pr__cap_mim_m3_1 W=3.25 L=3.25 MF=1  ; 23 fF, sets G near 2.2 against the depleted varactor

* SOURCE-DRAIN SWITCHES
XMinv sd inv gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch nfet tt 0.2 V: 960 Ohm
XMdep sd dep_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch pfet tt 1.8 V: 3.6 kOhm, empties the channel in 2 ns

.ends passive_amp
