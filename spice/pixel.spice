.subckt pixel vdd gnd pd fd tx fd_rst_n clamp_n sample inv dep_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wr_en bus_rst bias_en col_en vbn vbs vpre col

* The four in-pixel blocks, as the drawn cell pixel holds them. column_bias drives vbn, vbs and
* vpre from beside the pixel (one per column), and col is the column line that it sources.
Xcore vdd gnd pd fd tx fd_rst_n bias_en vbs sf pixel_core
Xcds vdd gnd sf clamp_n vpre sample bias_en vbs g cds_stage
Xamp vdd gnd g inv dep_n passive_amp
Xmem vdd gnd g sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wr_en bus_rst bias_en col_en vbn col memory_bank
.ends pixel
