// Burst and readout sequencer of the ascura pixel, stepping every 2.5 ns on both edges of a 200 MHz clock.
`timescale 1ns / 1ps

module burst_sequencer (
    input  logic        clk,
    input  logic        rst_n,      // asynchronous assert, released by the second rising edge
    input  logic        start,
    output logic        fd_rst_n,
    output logic        tx,
    output logic        clamp_n,
    output logic        sample,
    output logic        inv,
    output logic        dep_n,
    output logic [15:0] sel,
    output logic        wr_en,
    output logic        bus_rst,
    output logic        bias_en,
    output logic        col_en,
    output logic        busy,
    output logic        done
);

    // CONTROL WORD
    typedef struct packed {
        logic        fd_rst_n;
        logic        tx;
        logic        clamp_n;
        logic        sample;
        logic        inv;
        logic        dep_n;
        logic [15:0] sel;
        logic        wr_en;
        logic        bus_rst;
        logic        bias_en;
        logic        col_en;
        logic        busy;
        logic        done;
    } controls_t;

    // Outside the frames (idle, reset, warm-up, tail, readout and done) FD is held in reset and
    // X clamped (fd_rst_n and clamp_n low), so both nodes sit at a known level.
    localparam controls_t IDLE_LEVELS = {
        1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1,     // fd_rst_n tx clamp_n sample inv dep_n
        16'h0000,                               // sel
        1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0      // wr_en bus_rst bias_en col_en busy done
    };

    localparam logic [4:0] FRAME_CYCLES = 5'd10;    // 50 ns
    localparam logic [4:0] CELL_CYCLES  = 5'd25;    // 125 ns
    localparam logic [4:0] TAIL_CYCLES  = 5'd4;     // 800 to 820 ns
    localparam logic [4:0] FRAMES       = 5'd16;

    // A burst opens with two slots of one frame each. The warm-up turns the followers on while
    // FD is still held in reset, and the flush frame is a whole frame that writes no cell, so
    // frame 0 starts from the state that every later frame starts from.
    localparam logic [4:0] WARM_UP      = 5'd0;
    localparam logic [4:0] FLUSH        = 5'd1;
    localparam logic [4:0] FIRST        = 5'd2;             // slot of frame 0
    localparam logic [4:0] TAIL         = FIRST + FRAMES;   // slot after frame 15

    typedef enum logic [1:0] {
        IDLE     = 2'd0,
        BURST    = 2'd1,    // warm-up, flush frame, frames 0 to 15, then the tail
        READOUT  = 2'd2,
        FINISHED = 2'd3
    } phase_t;

    // RESET SYNCHRONIZER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // SCHEDULE
    // The counters name the clock cycle that begins at the next rising edge, so each
    // output register loads a decode of registered state and no next-state logic.
    phase_t     phase;
    logic [4:0] index;      // burst slot (0 to 18) or readout cell (0 to 15)
    logic [4:0] cycle;      // clock cycle within the frame or cell
    logic       armed;
    logic       trigger;

    // start may come from off the macro at any time, so it passes two registers first. The
    // warm-up begins three rising edges after the first that sees start high, and frame 0
    // 100 ns after that.
    logic [1:0] start_sync;
    logic       start_seen;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) start_sync <= 2'b00;
        else          start_sync <= {start_sync[0], start};

    assign start_seen = start_sync[1];
    assign trigger    = (phase == IDLE || phase == FINISHED) && start_seen && armed;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase <= IDLE;
            index <= '0;
            cycle <= '0;
        end else begin
            case (phase)
                IDLE, FINISHED:
                    if (trigger) begin
                        phase <= BURST;
                        index <= '0;
                        cycle <= '0;
                    end
                BURST:
                    if (index == TAIL && cycle == TAIL_CYCLES - 5'd1) begin
                        phase <= READOUT;
                        index <= '0;
                        cycle <= '0;
                    end else if (cycle == FRAME_CYCLES - 5'd1) begin
                        index <= index + 1'b1;
                        cycle <= '0;
                    end else begin
                        cycle <= cycle + 1'b1;
                    end
                READOUT:
                    if (cycle == CELL_CYCLES - 5'd1) begin
                        cycle <= '0;
                        if (index == FRAMES - 5'd1) phase <= FINISHED;
                        else                     index <= index + 1'b1;
                    end else begin
                        cycle <= cycle + 1'b1;
                    end
            endcase
        end

    // A level on start runs one burst only, so it must be seen low before the next.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)         armed <= 1'b1;
        else if (trigger)     armed <= 1'b0;
        else if (!start_seen) armed <= 1'b1;

    // LEVELS IN ONE 2.5 NS STEP
    // step is the half-cycle within the frame or cell (0 to 19, or 0 to 49).
    function automatic controls_t levels(phase_t at_phase, logic [4:0] at_index, logic [4:0] at_cycle, logic half);
        controls_t  word;
        logic [5:0] step;
        logic [3:0] frame;
        logic [3:0] previous;

        word     = IDLE_LEVELS;
        step     = {at_cycle, half};
        frame    = at_index[3:0] - FIRST[3:0];
        previous = frame - 4'd1;    // the tail follows frame 15

        case (at_phase)
            BURST: begin
                word.busy = 1'b1;

                if (at_index == WARM_UP) begin
                    word.wr_en    = 1'b1;
                    word.bias_en  = 1'b1;
                end else if (at_index < TAIL) begin
                    word.fd_rst_n = step != 0;
                    word.clamp_n  = step >= 7;
                    word.tx       = step >= 8 && step <= 11;
                    word.inv      = step >= 8 && step <= 16;
                    word.sample   = step >= 10 && step <= 15;
                    word.wr_en    = 1'b1;
                    word.bias_en  = 1'b1;
                    if (step >= 18) begin
                        word.dep_n = 1'b0;
                        if (at_index != FLUSH) word.sel = 16'h0001 << frame;
                    end
                end else begin
                    word.wr_en    = step <= 6;
                    word.bias_en  = step <= 6;
                end

                // write of the previous frame, which runs on into this one
                if (at_index > FLUSH) begin
                    if (step <= 5)                      word.dep_n = 1'b0;
                    if (step <= 4 && at_index > FIRST)  word.sel   = 16'h0001 << previous;
                end
            end

            READOUT: begin
                word.busy      = 1'b1;
                word.col_en    = 1'b1;
                word.bus_rst   = step <= 9;
                if (step >= 18 && step <= 47) word.sel = 16'h0001 << at_index[3:0];
            end

            FINISHED: word.done = 1'b1;

            default: ;
        endcase

        levels = word;
    endfunction

    // DUAL-EDGE OUTPUT REGISTERS
    // Each output is rising ^ falling. Only one of the pair changes at an edge, and it
    // changes only when the level must, so the XOR never glitches. The XOR must stay the last
    // gate before the port. Reset clears both halves at once, so an output can glitch once
    // as reset is asserted.
    controls_t rising;
    controls_t falling;
    controls_t falling_next;    // level for the second half of the cycle now starting
    controls_t outputs;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            rising       <= IDLE_LEVELS;
            falling_next <= IDLE_LEVELS;
        end else begin
            rising       <= levels(phase, index, cycle, 1'b0) ^ falling;
            falling_next <= levels(phase, index, cycle, 1'b1);
        end

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) falling <= '0;
        else          falling <= falling_next ^ rising;

    assign outputs = rising ^ falling;

    // PORTS
    assign fd_rst_n  = outputs.fd_rst_n;
    assign tx        = outputs.tx;
    assign clamp_n   = outputs.clamp_n;
    assign sample    = outputs.sample;
    assign inv       = outputs.inv;
    assign dep_n     = outputs.dep_n;
    assign sel       = outputs.sel;
    assign wr_en     = outputs.wr_en;
    assign bus_rst   = outputs.bus_rst;
    assign bias_en   = outputs.bias_en;
    assign col_en    = outputs.col_en;
    assign busy      = outputs.busy;
    assign done      = outputs.done;

endmodule
