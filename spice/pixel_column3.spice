.subckt pixel_column3 vdd gnd tx fd_rst_n clamp_n sample inv dep_n wr_en bias_en vbn vbs vpre col
+ pd_0 fd_0 sel0_0 sel1_0 sel2_0 sel3_0 sel4_0 sel5_0 sel6_0 sel7_0 sel8_0 sel9_0 sel10_0 sel11_0
+ sel12_0 sel13_0 sel14_0 sel15_0 bus_rst_0 col_en_0 pd_1 fd_1 sel0_1 sel1_1 sel2_1 sel3_1 sel4_1
+ sel5_1 sel6_1 sel7_1 sel8_1 sel9_1 sel10_1 sel11_1 sel12_1 sel13_1 sel14_1 sel15_1 bus_rst_1
+ col_en_1 pd_2 fd_2 sel0_2 sel1_2 sel2_2 sel3_2 sel4_2 sel5_2 sel6_2 sel7_2 sel8_2 sel9_2 sel10_2
+ sel11_2 sel12_2 sel13_2 sel14_2 sel15_2 bus_rst_2 col_en_2

* Three pixels abutted as a column places them, on the shared lines, each with its own readout
Xp0 vdd gnd pd_0 fd_0 tx fd_rst_n clamp_n sample inv dep_n sel0_0 sel1_0 sel2_0 sel3_0 sel4_0 sel5_0
+ sel6_0 sel7_0 sel8_0 sel9_0 sel10_0 sel11_0 sel12_0 sel13_0 sel14_0 sel15_0 wr_en bus_rst_0
+ bias_en col_en_0 vbn vbs vpre col pixel
Xp1 vdd gnd pd_1 fd_1 tx fd_rst_n clamp_n sample inv dep_n sel0_1 sel1_1 sel2_1 sel3_1 sel4_1 sel5_1
+ sel6_1 sel7_1 sel8_1 sel9_1 sel10_1 sel11_1 sel12_1 sel13_1 sel14_1 sel15_1 wr_en bus_rst_1
+ bias_en col_en_1 vbn vbs vpre col pixel
Xp2 vdd gnd pd_2 fd_2 tx fd_rst_n clamp_n sample inv dep_n sel0_2 sel1_2 sel2_2 sel3_2 sel4_2 sel5_2
+ sel6_2 sel7_2 sel8_2 sel9_2 sel10_2 sel11_2 sel12_2 sel13_2 sel14_2 sel15_2 wr_en bus_rst_2
+ bias_en col_en_2 vbn vbs vpre col pixel
.ends pixel_column3
