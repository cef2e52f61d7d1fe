`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 20.0;

    real        vdd = 1.8;
    real        x [0:3];
    real        t [0:15];
    real        row_offset_ua [0:3];
    real        comparator_offset_ua [0:3];
    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'bx;
    logic       fast = 1'bx;
    logic       strobe = 1'bx;
    logic [1:0] index;
    logic       valid;
    logic       no_winner;
    logic       ready;
    logic       sleep;
    logic       boost;
    real        standby_supply_ua;
    logic       wta_reset;
    logic [3:0] win;
    real        row_ua [0:3];

    int seed = 11;
    bit [7:0] unknown = '0;
    string names [0:7] = '{"boost", "sleep", "ready", "no_winner", "valid", "index[0]", "index[1]", "wta_reset"};

    durvek_model dut (
        .vdd(vdd),
        .x(x),
        .t(t),
        .row_offset_ua(row_offset_ua),
        .comparator_offset_ua(comparator_offset_ua),
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .fast(fast),
        .strobe(strobe),
        .index(index),
        .valid(valid),
        .no_winner(no_winner),
        .ready(ready),
        .sleep(sleep),
        .boost(boost),
        .wta_reset(wta_reset),
        .win(win),
        .row_ua(row_ua),
        .standby_supply_ua(standby_supply_ua)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    function automatic real pin_voltage();
        return 0.6 + 0.6 * ($unsigned($random(seed)) % 1001) / 1000.0;
    endfunction

    function automatic logic any_level();
        case ($unsigned($random(seed)) % 3)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    // new pin voltages every cycle; strobe, en and fast random, unknown included, while reset is asserted
    task automatic scramble(input bit strobe_free);
        for (int j = 0; j < 4; j++)
            x[j] = pin_voltage();
        for (int k = 0; k < 16; k++)
            t[k] = pin_voltage();
        if (strobe_free) begin
            strobe = any_level();
            en = any_level();
            fast = any_level();
        end else begin
            strobe = 1'b0;
        end
    endtask

    task automatic inspect(input string when);
        logic [7:0] outputs;
        outputs = {wta_reset, index, valid, no_winner, ready, sleep, boost};
        for (int position = 0; position < 8; position++)
            if (outputs[position] === 1'bx || outputs[position] === 1'bz) begin
                unknown[position] = 1'b1;
                $display("UNKNOWN %s at %0t: %s = %b", when, $realtime, names[position], outputs[position]);
            end
    endtask

    initial begin
        for (int k = 0; k < 4; k++) begin
            row_offset_ua[k] = 0.0;
            comparator_offset_ua[k] = 0.0;
        end
        scramble(1'b1);

        // reset asserted just after time 0, so that the simulator sees its falling edge, and held with
        // the clock running
        #1;
        rst_n = 1'b0;
        repeat (3) begin
            @(posedge clk);
            #2;
            scramble(1'b1);
        end
        inspect("during reset");

        // release with strobe low and en high, then idle with fast unknown
        strobe = 1'b0;
        en = 1'b1;
        fast = 1'bx;
        @(posedge clk);
        #2;
        rst_n = 1'b1;
        @(posedge clk);
        #2;
        inspect("one cycle after release");
        repeat (5) begin
            scramble(1'b0);
            @(posedge clk);
            #2;
        end
        inspect("six cycles after release");

        // through the wake to ready, still with fast unknown
        repeat (60) begin
            scramble(1'b0);
            @(posedge clk);
            #2;
            inspect("during the wake");
        end
        inspect("after the wake");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
