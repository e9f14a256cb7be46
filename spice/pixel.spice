.subckt pixel vdd gnd pd fd tx fd_rst_n clamp_n sample inv dep_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wr_en bus_rst bias_en col_en trim0 trim1 trim2 trim3 col

Xcore vdd gnd pd fd tx fd_rst_n bias_en vbs sf pixel_core
Xcds vdd gnd sf clamp_n vpre sample bias_en vbs g cds_stage
Xamp vdd gnd g inv dep_n passive_amp
Xmem vdd gnd g sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wr_en bus_rst bias_en col_en vbn col memory_bank
Xbias vdd gnd trim0 trim1 trim2 trim3 bias_en vbn vbs vpre col column_bias
.ends pixel
