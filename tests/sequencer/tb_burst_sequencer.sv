// Self-checking testbench of burst_sequencer: waveform, gaps, sel length and start handling.
`timescale 1ns / 1ps

module tb_burst_sequencer;

    localparam real STEP      = 2.5;
    localparam real PRE       = 100.0;  // warm-up and flush frame ahead of frame 0
    localparam real READ_T0   = 820.0;
    localparam real FINISH_T  = 2820.0;
    localparam real CELL      = 125.0;
    localparam int  STEPS     = 1200;   // 3000 ns, past done

    // Bit positions in the output word
    localparam int FD_RST_N = 27, TX = 26, CLAMP_N = 25, SAMPLE = 24, INV = 23, DEP_N = 22;
    localparam int SEL0 = 6, WR_EN = 5, BUS_RST = 4, BIAS_EN = 3, COL_EN = 2, BUSY = 1, DONE = 0;
    localparam logic [27:0] IDLE_WORD = 28'h0400000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        fd_rst_n, tx, clamp_n, sample, inv, dep_n;
    logic [15:0] sel;
    logic        wr_en, bus_rst, bias_en, col_en, busy, done;
    wire  [27:0] word = {fd_rst_n, tx, clamp_n, sample, inv, dep_n, sel, wr_en, bus_rst, bias_en, col_en, busy, done};

    burst_sequencer dut (.*);

    always #(STEP) clk = ~clk;

    int          failures = 0;
    realtime     t0 = -1.0;
    realtime     start_edge = -1.0;
    logic [27:0] steps [0:STEPS-1];

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // REFERENCE WAVEFORM
    // Levels at time t after frame 0 begins, written from the frame and readout tables. The
    // warm-up is t from -100 to -50 ns and the flush frame, which writes no cell, from -50 to 0.
    function automatic logic [27:0] expected(input real t);
        logic [27:0] w;
        real         u;
        int          frame;

        w = IDLE_WORD;
        w[BUSY] = t < FINISH_T;
        w[DONE] = t >= FINISH_T;
        w[WR_EN] = t < 817.5;
        w[BIAS_EN] = t < 817.5;
        w[COL_EN] = t >= READ_T0 && t < FINISH_T;

        if (t >= -50.0 && t < 800.0) begin
            frame = $floor(t / 50.0);
            u = t - 50.0 * frame;
            w[FD_RST_N] = !(u < 2.5);
            w[CLAMP_N] = u >= 17.5;
            w[TX] = u >= 20.0 && u < 30.0;
            w[INV] = u >= 20.0 && u < 42.5;
            w[SAMPLE] = u >= 25.0 && u < 40.0;
        end

        if (t >= -5.0 && t < 15.0) w[DEP_N] = 1'b0;
        for (int k = 0; k < 16; k++) begin
            if (t >= 50.0 * k + 45.0 && t < 50.0 * k + 65.0) w[DEP_N] = 1'b0;
            if (t >= 50.0 * k + 45.0 && t < 50.0 * k + 62.5) w[SEL0 + k] = 1'b1;
            if (t >= READ_T0 + CELL * k && t < READ_T0 + CELL * k + 25.0) w[BUS_RST] = 1'b1;
            if (t >= READ_T0 + CELL * k + 45.0 && t < READ_T0 + CELL * k + 120.0) w[SEL0 + k] = 1'b1;
        end
        return w;
    endfunction

    // EDGE MONITOR
    // Every change must land on a clock edge, and a bit may change once at a time point.
    logic [27:0] last_word;
    realtime     last_change [0:27];

    initial for (int i = 0; i < 28; i++) last_change[i] = -1.0;

    always @(word) begin
        for (int i = 0; i < 28; i++)
            if (word[i] !== last_word[i]) begin
                if ($realtime == last_change[i] && $realtime > 0) fail($sformatf("bit %0d changed twice in one time point", i));
                last_change[i] = $realtime;
            end
        if (rst_n && t0 >= 0 && $realtime != $rtoi($realtime / STEP) * STEP)
            fail("output change off the 2.5 ns grid");
        last_word = word;
    end

    always @(posedge busy) if (t0 < 0) t0 = $realtime;

    // STIMULUS
    initial begin
        #12.5;
        if (word !== IDLE_WORD) fail($sformatf("reset levels %h", word));
        rst_n = 1'b1;
        #50;
        if (word !== IDLE_WORD) fail($sformatf("idle levels %h", word));

        // start as a level, raised away from the rising edge
        @(posedge clk) #1 start = 1'b1;
        @(posedge clk) start_edge = $realtime;
        wait (t0 >= 0);
        if (t0 - start_edge != 15.0) fail($sformatf("the burst began %0.1f ns after the edge that saw start", t0 - start_edge));

        // sample the middle of every step
        #(STEP / 2);
        for (int h = 0; h < STEPS; h++) begin
            steps[h] = word;
            if (word !== expected(h * STEP + STEP / 2 - PRE))
                fail($sformatf("step %0d (%0.1f ns): got %h, expected %h", h, h * STEP - PRE, word, expected(h * STEP + STEP / 2 - PRE)));
            #(STEP);
        end

        // a held start must not begin a second burst
        if (!done || busy) fail("done not held after the burst");
        #200;
        if (busy) fail("a held start began a second burst");

        check_gaps();
        check_restart();
        check_start_phases();

        $display("failures = %0d", failures);
        $finish;
    end

    // GAPS
    // Two windows that must not cross are apart by at least one step, so neither is active
    // in the same step as the other or in the step next to it.
    function automatic logic near(input int h, input int bit_a, input logic active_a, input int bit_b, input logic active_b);
        for (int i = h - 1; i <= h + 1; i++)
            if (i >= 0 && i < STEPS && steps[i][bit_b] === active_b && steps[h][bit_a] === active_a) return 1'b1;
        return 1'b0;
    endfunction

    task automatic apart(input string name, input int bit_a, input logic active_a, input int bit_b, input logic active_b);
        for (int h = 0; h < STEPS; h++)
            if (near(h, bit_a, active_a, bit_b, active_b)) begin
                fail($sformatf("%s within 2.5 ns at step %0d", name, h));
                return;
            end
    endtask

    task automatic check_gaps();
        int sel_steps;
        int first, last;
        int high;

        apart("fd_rst_n low and tx", FD_RST_N, 1'b0, TX, 1'b1);
        apart("clamp_n low and tx", CLAMP_N, 1'b0, TX, 1'b1);
        apart("inv and dep_n low", INV, 1'b1, DEP_N, 1'b0);
        apart("bias_en and col_en", BIAS_EN, 1'b1, COL_EN, 1'b1);
        apart("wr_en and bus_rst", WR_EN, 1'b1, BUS_RST, 1'b1);
        for (int k = 0; k < 16; k++)
            apart($sformatf("sel%0d and bus_rst", k), SEL0 + k, 1'b1, BUS_RST, 1'b1);

        for (int h = 1; h < STEPS - 1; h++) begin
            // sample lies inside inv with a step to spare at each end
            if (steps[h][SAMPLE] && !(steps[h - 1][INV] && steps[h + 1][INV]))
                fail($sformatf("sample not inside inv by a step at step %0d", h));

            // in the burst a sel falls a step before dep_n rises, and before wr_en falls
            if (|steps[h][SEL0 +: 16] && steps[h][WR_EN] && !(!steps[h][DEP_N] && !steps[h + 1][DEP_N]))
                fail($sformatf("sel not inside dep_n low by a step at step %0d", h));
            if (|steps[h][SEL0 +: 16] && steps[h][WR_EN] && !steps[h + 1][WR_EN])
                fail($sformatf("wr_en falls with a sel high at step %0d", h));
            if (!steps[h][DEP_N] && !steps[h + 1][WR_EN])
                fail($sformatf("wr_en falls with dep_n low at step %0d", h));

            high = 0;
            for (int k = 0; k < 16; k++) high += steps[h][SEL0 + k];
            if (high > 1) fail($sformatf("two sel high at step %0d", h));
        end

        // sel15 in the burst
        first = -1;
        last = -1;
        for (int h = 0; h < 440; h++)
            if (steps[h][SEL0 + 15]) begin
                if (first < 0) first = h;
                last = h;
            end
        sel_steps = last - first + 1;
        if (first < 0 || sel_steps * STEP != 17.5)
            fail($sformatf("sel15 lasts %0.1f ns in the burst", sel_steps * STEP));
        else
            $display("sel15_burst_ns = %0.1f", sel_steps * STEP);
    endtask

    // RESTART AND RESET
    task automatic check_restart();
        start = 1'b0;
        @(posedge clk) #1 start = 1'b1;
        @(posedge clk) #1 start = 1'b0;
        #25;
        if (!busy || done) fail("a pulse on start after done began no burst");

        #300 rst_n = 1'b0;
        #0.1;
        if (word !== IDLE_WORD) fail($sformatf("levels %h just after reset in a burst", word));
        #20 rst_n = 1'b1;
        #100;
        if (word !== IDLE_WORD) fail($sformatf("levels %h after reset released", word));
    endtask

    // START AT ANY PHASE OF THE CLOCK
    // Through the two-register synchronizer the burst must begin 15 to 20 ns after start
    // rises, wherever start falls against the clock, and the burst must run as usual.
    task automatic check_start_phases();
        real     offsets [0:5] = '{0.0, 0.01, 1.3, 2.5, 3.7, 4.99};
        real     probes [0:2] = '{1.25, 21.25, 48.75};      // reset, transfer and the write of cell 0
        realtime raised;
        realtime began;

        foreach (offsets[i]) begin
            start = 1'b0;
            rst_n = 1'b0;
            #20 rst_n = 1'b1;
            #50;
            @(posedge clk) #(offsets[i]) start = 1'b1;
            raised = $realtime;
            @(posedge busy) began = $realtime;
            if (began - raised < 15.0 || began - raised > 20.0)
                fail($sformatf("start %0.2f ns after an edge began the burst %0.2f ns later", offsets[i], began - raised));
            foreach (probes[j]) begin
                #(probes[j] - (j == 0 ? -PRE : probes[j - 1]));
                if (word !== expected(probes[j]))
                    fail($sformatf("levels %h at %0.2f ns of frame 0 after start at %0.2f ns", word, probes[j], offsets[i]));
            end
        end
        start = 1'b0;
    endtask

endmodule
