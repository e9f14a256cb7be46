// Co-simulation shell of burst_sequencer with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

// d_cosim maps its nets onto these vectors by position, most significant bit first:
//   controls_in  = clk rst_n start
//   controls_out = fd_rst_n tx clamp_n sample inv dep_n sel15 .. sel0 wr_en bus_rst bias_en col_en busy done
module burst_sequencer_cosim (
    input  wire [2:0]  controls_in,
    output wire [27:0] controls_out
);

    wire [15:0] sel;

    burst_sequencer sequencer (
        .clk       (controls_in[2]),
        .rst_n     (controls_in[1]),
        .start     (controls_in[0]),
        .fd_rst_n  (controls_out[27]),
        .tx        (controls_out[26]),
        .clamp_n   (controls_out[25]),
        .sample    (controls_out[24]),
        .inv       (controls_out[23]),
        .dep_n     (controls_out[22]),
        .sel       (sel),
        .wr_en     (controls_out[5]),
        .bus_rst   (controls_out[4]),
        .bias_en   (controls_out[3]),
        .col_en    (controls_out[2]),
        .busy      (controls_out[1]),
        .done      (controls_out[0])
    );

    assign controls_out[21:6] = sel;

endmodule
