`timescale 1ns / 1ps

module sequencer #(
    parameter int RESET_CYCLES      = 2,
    parameter int EVAL_CYCLES       = 5,
    parameter int FAST_RESET_CYCLES = 1,
    parameter int FAST_EVAL_CYCLES  = 3,
    parameter int BOOST_CYCLES      = 25,
    parameter int WAKE_CYCLES       = 45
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

    // free-running domain
    logic en_meta;
    logic en_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            sleep   <= 1'b1;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
            sleep   <= !en_sync;
        end
    end

    logic [WAKE_BITS-1:0] wake_count;

    // boost rises on the edge where sleep falls, before the gated clock runs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            boost <= 1'b0;
        else if (!en_sync)
            boost <= 1'b0;
        else if (sleep)
            boost <= 1'b1;
        else if (wake_count == WAKE_BITS'(BOOST_CYCLES - 1))
            boost <= 1'b0;
    end

    // clock gate
    // sleep clears the gated domain asynchronously, since its clock has already stopped when sleep rises
    logic gated_clk;
    logic awake_n;

    assign awake_n = !sleep;

    clock_gate gate (
        .clk       (clk),
        .enable    (!sleep),
        .gated_clk (gated_clk)
    );

    // wake count
    always_ff @(posedge gated_clk or negedge awake_n) begin
        if (!awake_n) begin
            wake_count <= '0;
            ready      <= 1'b0;
        end else begin
            if (wake_count != WAKE_BITS'(WAKE_LAST))
                wake_count <= wake_count + 1'b1;
            if (wake_count == WAKE_BITS'(WAKE_CYCLES - 1))
                ready <= 1'b1;
        end
    end

    // evaluation
    logic                  strobe_seen;
    logic                  busy;
    logic                  short_sequence;
    logic [COUNT_BITS-1:0] count;
    logic [3:0]            win_meta;
    logic [3:0]            win_sync;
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
    always_ff @(posedge gated_clk or negedge awake_n) begin
        if (!awake_n) begin
            win_meta <= '0;
            win_sync <= '0;
        end else begin
            win_meta <= win;
            win_sync <= win_meta;
        end
    end

    always_comb begin
        single  = 1'b0;
        encoded = 2'd0;
        case (win_sync)
            4'b0001: begin single = 1'b1; encoded = 2'd0; end
            4'b0010: begin single = 1'b1; encoded = 2'd1; end
            4'b0100: begin single = 1'b1; encoded = 2'd2; end
            4'b1000: begin single = 1'b1; encoded = 2'd3; end
            default: begin single = 1'b0; encoded = 2'd0; end
        endcase
    end

    always_ff @(posedge gated_clk or negedge awake_n) begin
        if (!awake_n) begin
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
            end else if (wake_count == WAKE_BITS'(WAKE_CYCLES - 1)) begin
                wta_reset <= 1'b0;
            end
        end
    end

endmodule


// the latch is open while clk is low, so enable can only change the gated clock between its pulses
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clk = clk && enable_latched;

endmodule
