`timescale 1ns / 1ps

module sequencer_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       strobe = 1'b0;
    logic [3:0] win = 4'b0000;
    logic       wta_reset;
    logic [1:0] index;
    logic       valid;
    logic       no_winner;

    int checks = 0;
    int failures = 0;
    int reset_pulses = 0;

    sequencer dut (
        .clk, .rst_n, .strobe, .win, .wta_reset, .index, .valid, .no_winner
    );

    always #10 clk = ~clk;

    always @(posedge wta_reset) reset_pulses++;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // drive inputs away from the sampling edge
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    task automatic pulse_strobe();
        strobe = 1'b1;
        cycles(1);
        strobe = 1'b0;
    endtask

    // strobe sampled at e0; wta_reset over e0 to e2; win captured at e7; outputs at e9
    task automatic evaluate(input logic [3:0] pattern, input bit single, input logic [1:0] expected);
        int reset_before;
        reset_before = reset_pulses;
        win = 4'bxxxx;
        pulse_strobe();
        check(wta_reset === 1'b1, "wta_reset asserted at e0");
        check(valid === 1'b0, "valid cleared at e0");
        cycles(1);
        check(wta_reset === 1'b1, "wta_reset held through e1");
        cycles(1);
        check(wta_reset === 1'b0, "wta_reset released at e2");
        win = pattern;
        cycles(6);
        check(valid === 1'b0, "valid low before e9");
        cycles(1);
        check(valid === 1'b1, "valid at e9");
        check(no_winner === !single, $sformatf("no_winner for %b", pattern));
        if (single)
            check(index === expected, $sformatf("index %0d for %b", index, pattern));
        check(reset_pulses == reset_before + 1, "one reset pulse per strobe");
        cycles(3);
        check(valid === 1'b1 && (!single || index === expected), "decision held");
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'b0;
        #1;
        check(wta_reset === 1'b0 && valid === 1'b0 && no_winner === 1'b0 && index === 2'd0,
              "outputs known during reset");
        cycles(2);
        rst_n = 1'b1;
        cycles(2);
        check((^{wta_reset, index, valid, no_winner}) !== 1'bx, $sformatf("outputs known after reset: %b %b %b %b", wta_reset, index, valid, no_winner));

        // one winner each
        evaluate(4'b0001, 1'b1, 2'd0);
        evaluate(4'b0010, 1'b1, 2'd1);
        evaluate(4'b0100, 1'b1, 2'd2);
        evaluate(4'b1000, 1'b1, 2'd3);

        // no clear winner
        evaluate(4'b0000, 1'b0, 2'd0);
        evaluate(4'b0011, 1'b0, 2'd0);
        evaluate(4'b1100, 1'b0, 2'd0);
        evaluate(4'b1111, 1'b0, 2'd0);

        // a strobe during an evaluation restarts it
        win = 4'b0001;
        pulse_strobe();
        cycles(4);
        win = 4'b0100;
        reset_pulses = 0;
        pulse_strobe();
        check(reset_pulses == 1, "restart asserts wta_reset again");
        check(valid === 1'b0, "restart keeps valid low");
        cycles(8);
        check(valid === 1'b0, "no decision from the abandoned evaluation");
        cycles(1);
        check(valid === 1'b1 && index === 2'd2 && no_winner === 1'b0,
              "decision of the restarted evaluation");

        // a strobe held high starts one evaluation
        reset_pulses = 0;
        win = 4'b1000;
        strobe = 1'b1;
        cycles(30);
        check(reset_pulses == 1, "held strobe starts one evaluation");
        check(valid === 1'b1 && index === 2'd3, "held strobe gives its decision");
        strobe = 1'b0;
        cycles(3);
        check(valid === 1'b1, "falling strobe leaves the decision");

        // asynchronous reset mid-evaluation
        pulse_strobe();
        cycles(3);
        rst_n = 1'b0;
        #1;
        check(wta_reset === 1'b0 && valid === 1'b0, "reset clears an evaluation");
        cycles(2);
        rst_n = 1'b1;
        cycles(12);
        check(valid === 1'b0, "no decision after reset");

        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
