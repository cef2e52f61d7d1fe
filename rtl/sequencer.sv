`timescale 1ns / 1ps

module sequencer #(
    parameter int RESET_CYCLES = 2,
    parameter int EVAL_CYCLES  = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic [3:0] win,
    output logic       wta_reset,
    output logic [1:0] index,
    output logic       valid,
    output logic       no_winner
);

    // outputs register two cycles after the first capture flop samples win
    localparam int FINISH = RESET_CYCLES + EVAL_CYCLES + 1;
    localparam int COUNT_BITS = $clog2(FINISH + 1);

    logic                  strobe_seen;
    logic                  busy;
    logic [COUNT_BITS-1:0] count;
    logic [3:0]            win_meta;
    logic [3:0]            win_sync;
    logic                  start;
    logic                  single;
    logic [1:0]            encoded;

    // a strobe held high starts one evaluation; a new rising strobe restarts it
    assign start = strobe && !strobe_seen;

    // comparator outputs are asynchronous to clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            strobe_seen <= 1'b0;
            busy        <= 1'b0;
            count       <= '0;
            wta_reset   <= 1'b0;
            index       <= 2'd0;
            valid       <= 1'b0;
            no_winner   <= 1'b0;
        end else begin
            strobe_seen <= strobe;

            if (start) begin
                busy      <= 1'b1;
                count     <= '0;
                wta_reset <= 1'b1;
                valid     <= 1'b0;
                no_winner <= 1'b0;
                index     <= 2'd0;
            end else if (busy) begin
                count <= count + 1'b1;
                if (count == COUNT_BITS'(RESET_CYCLES - 1))
                    wta_reset <= 1'b0;
                if (count == COUNT_BITS'(FINISH)) begin
                    busy      <= 1'b0;
                    index     <= encoded;
                    valid     <= 1'b1;
                    no_winner <= !single;
                end
            end
        end
    end

endmodule
