`timescale 1ns / 1ps

module sequencer #(
    parameter int RESET_CYCLES      = 2,
    parameter int EVAL_CYCLES       = 5,
    parameter int FAST_RESET_CYCLES = 1,
    parameter int FAST_EVAL_CYCLES  = 3,
    parameter int BOOST_CYCLES      = 36,
    parameter int WAKE_CYCLES       = 48
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       fast,
    input  logic       strobe,
    input  logic [3:0] win,
    output logic       wta_reset,
    output logic [1:0] index,
    output logic       valid,
    output logic       no_winner,
    output logic       ready,
    output logic       sleep,
    output logic       boost
);

    // outputs register two cycles after the first capture flop samples win
    localparam int FINISH      = RESET_CYCLES + EVAL_CYCLES + 1;
    localparam int FAST_FINISH = FAST_RESET_CYCLES + FAST_EVAL_CYCLES + 1;
    localparam int COUNT_BITS  = $clog2((FINISH > FAST_FINISH ? FINISH : FAST_FINISH) + 1);
    localparam int WAKE_LAST   = BOOST_CYCLES > WAKE_CYCLES ? BOOST_CYCLES : WAKE_CYCLES;
    localparam int WAKE_BITS   = $clog2(WAKE_LAST + 1);

    // Edge n is the n-th rising clk edge after en rises (or rst_n rises with en high). The reset
    // synchroniser releases the domain at edge 2 and wake_count then holds n - 2, so ready and the
    // wta_reset release come at edge WAKE_CYCLES and boost ends at edge BOOST_CYCLES.
    localparam int READY_COUNT = WAKE_CYCLES - 3;
    localparam int BOOST_COUNT = BOOST_CYCLES - 3;

    // standby
    // sleep and boost are gates on the pins, so the analog part stops and starts the moment en moves
    // and no flop has to run in standby to follow it
    logic awake;
    logic boost_done;

    assign awake = en && rst_n;
    assign sleep = !awake;
    assign boost = awake && !boost_done;

    // clock gate
    // The gate's latch, open while clk is low, is the only element that samples en, so nothing else
    // in the macro sees the clock in standby. A late en edge can give one runt pulse, which only
    // meets the reset synchroniser or flops held in reset.
    logic gated_clk;

    clock_gate gate (
        .clk       (clk),
        .enable    (awake),
        .gated_clk (gated_clk)
    );

    // reset synchroniser
    // awake clears the domain at once, because its clock is already stopping, and the release is
    // synchronous to the gated clock so that no flop sees it near an edge
    logic release_meta;
    logic running;

    always_ff @(posedge gated_clk or negedge awake) begin
        if (!awake) begin
            release_meta <= 1'b0;
            running      <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            running      <= release_meta;
        end
    end

    // wake count
    logic [WAKE_BITS-1:0] wake_count;

    always_ff @(posedge gated_clk or negedge running) begin
        if (!running) begin
            wake_count <= '0;
            ready      <= 1'b0;
            boost_done <= 1'b0;
        end else begin
            if (wake_count != WAKE_BITS'(WAKE_LAST))
                wake_count <= wake_count + 1'b1;
            if (wake_count == WAKE_BITS'(READY_COUNT))
                ready <= 1'b1;
            if (wake_count == WAKE_BITS'(BOOST_COUNT))
                boost_done <= 1'b1;
        end
    end

    // evaluation
    logic                  strobe_seen;
    logic                  busy;
    logic                  short_sequence;
    logic [COUNT_BITS-1:0] count;
    logic [3:0]            win_meta;
    logic [3:0]            win_fall;
    logic [3:0]            win_sync;
    logic [3:0]            settled;
    logic                  start;
    logic                  single;
    logic [1:0]            encoded;
    logic [COUNT_BITS-1:0] release_count;
    logic [COUNT_BITS-1:0] finish_count;

    // a strobe held high starts one evaluation; a new rising strobe restarts it
    assign start = strobe && !strobe_seen && ready;

    assign release_count = short_sequence ? COUNT_BITS'(FAST_RESET_CYCLES - 1) : COUNT_BITS'(RESET_CYCLES - 1);
    assign finish_count  = short_sequence ? COUNT_BITS'(FAST_FINISH) : COUNT_BITS'(FINISH);

    // comparator outputs are asynchronous to clk
    always_ff @(posedge gated_clk or negedge running) begin
        if (!running) begin
            win_meta <= '0;
            win_sync <= '0;
        end else begin
            win_meta <= win;
            win_sync <= win_meta;
        end
    end

    // The fast sequence takes its second stage on the falling edge after win_meta, so the
    // winner-take-all gets four cycles after release and win_meta still half a cycle to resolve,
    // a path the flow times as such.
    always_ff @(negedge gated_clk or negedge running) begin
        if (!running)
            win_fall <= '0;
        else
            win_fall <= win_meta;
    end

    assign settled = short_sequence ? win_fall : win_sync;

    always_comb begin
        single  = 1'b0;
        encoded = 2'd0;
        case (settled)
            4'b0001: begin single = 1'b1; encoded = 2'd0; end
            4'b0010: begin single = 1'b1; encoded = 2'd1; end
            4'b0100: begin single = 1'b1; encoded = 2'd2; end
            4'b1000: begin single = 1'b1; encoded = 2'd3; end
            default: begin single = 1'b0; encoded = 2'd0; end
        endcase
    end

    always_ff @(posedge gated_clk or negedge running) begin
        if (!running) begin
            strobe_seen    <= 1'b0;
            busy           <= 1'b0;
            short_sequence <= 1'b0;
            count          <= '0;
            wta_reset      <= 1'b1;
            index          <= 2'd0;
            valid          <= 1'b0;
            no_winner      <= 1'b0;
        end else begin
            strobe_seen <= strobe;

            if (start) begin
                busy           <= 1'b1;
                short_sequence <= fast;
                count          <= '0;
                wta_reset      <= 1'b1;
                valid          <= 1'b0;
                no_winner      <= 1'b0;
                index          <= 2'd0;
            end else if (busy) begin
                count <= count + 1'b1;
                if (count == release_count)
                    wta_reset <= 1'b0;
                if (count == finish_count) begin
                    busy      <= 1'b0;
                    index     <= encoded;
                    valid     <= 1'b1;
                    no_winner <= !single;
                end
            end else if (wake_count == WAKE_BITS'(READY_COUNT)) begin
                wta_reset <= 1'b0;
            end
        end
    end

endmodule


// The flow maps the gate onto the kit's integrated clock-gate cell, whose enable setup and hold
// against clk come from its Liberty arcs.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SKY130_CLOCK_GATE
    sky130_fd_sc_hd__dlclkp_1 cell (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clk = clk && enable_latched;
`endif

endmodule
