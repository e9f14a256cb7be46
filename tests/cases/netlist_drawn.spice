* four blocks drawn and extracted, one from its schematic
.subckt cds_stage vdd gnd in clamp_n vpre sample bias_en vbn out
X0 x clamp_n vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C0 x gnd 1.2e-15
.ends
.subckt passive_amp vdd gnd g inv dep_n
XMvar sd g sd gnd sky130_fd_pr__nfet_01v8 W=4 L=2
.ends
.subckt memory_bank vdd gnd in wr_en
X0 bus wr_en wf gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15
c1 bus gnd 3.6e-17
.ends
.subckt pixel_core vdd gnd pd fd tx fd_rst_n bias_en vbs out
X0 pd tx fd gnd sky130_fd_pr__nfet_01v8 w=0.6 l=0.5
Cw0 fd gnd 1.8e-16
.ends
.subckt column_bias vdd gnd trim0 trim1 trim2 trim3 bias_en vbn vbs vpre col
X16 rd vbsr rs gnd sky130_fd_pr__nfet_01v8 w=1 l=2
Cw3 vbn gnd 2.1e-16
.ends
