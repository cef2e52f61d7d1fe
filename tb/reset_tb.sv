`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 20.0;

    real        vdd = 1.8;
    real        x [0:3];
    real        t [0:15];
    real        row_offset_ua [0:3];
    real        comparator_offset_ua [0:3];
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       strobe = 1'bx;
    logic [1:0] index;
    logic       valid;
    logic       no_winner;
    logic       wta_reset;
    logic [3:0] win;
    real        row_ua [0:3];

    int seed = 11;
    bit [4:0] unknown = '0;
    string names [0:4] = '{"no_winner", "valid", "index[0]", "index[1]", "wta_reset"};

    durvek_model dut (
        .vdd(vdd),
        .x(x),
        .t(t),
        .row_offset_ua(row_offset_ua),
        .comparator_offset_ua(comparator_offset_ua),
        .clk(clk),
        .rst_n(rst_n),
        .strobe(strobe),
        .index(index),
        .valid(valid),
        .no_winner(no_winner),
        .wta_reset(wta_reset),
        .win(win),
        .row_ua(row_ua)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    function automatic real pin_voltage();
        return 0.6 + 0.6 * ($unsigned($random(seed)) % 1001) / 1000.0;
    endfunction

    // new pin voltages every cycle; strobe random, unknown included, while reset is asserted
    task automatic scramble(input bit strobe_free);
        for (int j = 0; j < 4; j++)
            x[j] = pin_voltage();
        for (int k = 0; k < 16; k++)
            t[k] = pin_voltage();
        if (strobe_free)
            case ($unsigned($random(seed)) % 3)
                0: strobe = 1'b0;
                1: strobe = 1'b1;
                default: strobe = 1'bx;
            endcase
        else
            strobe = 1'b0;
    endtask

    task automatic inspect(input string when);
        logic [4:0] outputs;
        outputs = {wta_reset, index, valid, no_winner};
        for (int position = 0; position < 5; position++)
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

        // reset held from time 0 with the clock running
        repeat (3) begin
            @(posedge clk);
            #2;
            scramble(1'b1);
        end
        inspect("during reset");

        // release with strobe low, then idle
        strobe = 1'b0;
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

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
