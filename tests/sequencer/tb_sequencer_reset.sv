// Reset test of burst_sequencer: every output must be known once reset is asserted.
`timescale 1ns / 1ps

module tb_sequencer_reset;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;     // power-up, then asserted
    logic        start = 1'bx;
    logic        fd_rst_n, tx, clamp_n, sample, inv, dep_n;
    logic [15:0] sel;
    logic        wr_en, bus_rst, bias_en, col_en, busy, done;
    wire  [27:0] word = {fd_rst_n, tx, clamp_n, sample, inv, dep_n, sel, wr_en, bus_rst, bias_en, col_en, busy, done};

    burst_sequencer dut (.*);

    always #2.5 clk = ~clk;

    int unknown = 0;

    // Outputs are checked in every half cycle of reset and of the idle state after it,
    // with start unknown during reset so that nothing leaks from it.
    task automatic check(input string when);
        for (int i = 0; i < 28; i++)
            if (word[i] === 1'bx || word[i] === 1'bz) begin
                unknown++;
                $display("unknown output bit %0d %s at %0.1f ns", i, when, $realtime);
            end
    endtask

    initial begin
        #0.1 rst_n = 1'b0;
        #0.4 check("in reset");
        repeat (8) #2.5 check("in reset");
        start = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (16) #2.5 check("after reset");

        // start from off the macro, away from both edges
        #1.3 start = 1'b1;
        repeat (32) #2.5 check("after start");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
