`timescale 1ns / 1ps

module sequencer_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'bx;
    logic       fast = 1'b0;
    logic       strobe = 1'b0;
    logic [3:0] win = 4'b0000;
    logic       wta_reset;
    logic [1:0] index;
    logic       valid;
    logic       no_winner;
    logic       ready;
    logic       sleep;
    logic       boost;

    int checks = 0;
    int failures = 0;
    int reset_pulses = 0;

    sequencer dut (
        .clk, .rst_n, .en, .fast, .strobe, .win, .wta_reset, .index, .valid, .no_winner, .ready, .sleep, .boost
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

    // rising clk edges since sleep last fell
    int wake_edges = 0;

    always @(negedge sleep) wake_edges = 0;
    always @(posedge clk) wake_edges++;

    // sleep falls with en (or rst_n), boost falls at the 25th edge after it and ready rises at the 45th
    task automatic wake();
        en = 1'b1;
        #0.1;
        check(sleep === 1'b0, "sleep low as soon as en and rst_n are high");
        while (ready !== 1'b1) begin
            check(boost === (wake_edges < 36), $sformatf("boost %b at wake edge %0d", boost, wake_edges));
            check(wta_reset === 1'b1 && valid === 1'b0, "wta_reset held and valid low while waking");
            @(posedge clk);
            #1;
        end
        check(wake_edges == 48, $sformatf("ready at wake edge %0d", wake_edges));
        check(wta_reset === 1'b0 && boost === 1'b0, "idle once ready");
        #1;
    endtask

    // en lowered; standby is immediate and the gated clock stops
    task automatic stand_by();
        en = 1'b0;
        #0.1;
        check(sleep === 1'b1 && boost === 1'b0 && ready === 1'b0 && valid === 1'b0 && wta_reset === 1'b1
              && index === 2'd0 && no_winner === 1'b0, "standby outputs as soon as en falls");
    endtask

    // strobe sampled at e0; wta_reset over e0 to e2 (e1 when fast); win captured at e7 (e4);
    // outputs at e9 (e6)
    task automatic evaluate(input logic [3:0] pattern, input bit single, input logic [1:0] expected,
                            input bit short = 1'b0);
        int reset_before;
        reset_before = reset_pulses;
        win = 4'bxxxx;
        fast = short;
        pulse_strobe();
        check(wta_reset === 1'b1, "wta_reset asserted at e0");
        check(valid === 1'b0, "valid cleared at e0");
        if (!short) begin
            cycles(1);
            check(wta_reset === 1'b1, "wta_reset held through e1");
        end
        cycles(1);
        check(wta_reset === 1'b0, "wta_reset released");
        win = pattern;
        cycles(short ? 4 : 6);
        check(valid === 1'b0, "valid low before the output edge");
        cycles(1);
        check(valid === 1'b1, "valid at the output edge");
        check(no_winner === !single, $sformatf("no_winner for %b", pattern));
        if (single)
            check(index === expected, $sformatf("index %0d for %b", index, pattern));
        check(reset_pulses == reset_before + 1, "one reset pulse per strobe");
        cycles(3);
        check(valid === 1'b1 && (!single || index === expected), "decision held");
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        // pins unknown until the power-up reset, whose falling edge the model's flops need to see
        #1;
        rst_n = 1'b0;
        #1;
        check(wta_reset === 1'b1 && valid === 1'b0 && no_winner === 1'b0 && index === 2'd0
              && sleep === 1'b1 && ready === 1'b0 && boost === 1'b0,
              "standby outputs during reset");
        en = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(2);
        check(sleep === 1'b1 && ready === 1'b0 && wta_reset === 1'b1, "standby after reset with en low");
        check((^{wta_reset, index, valid, no_winner, ready, sleep, boost}) !== 1'bx,
              $sformatf("outputs known after reset: %b %b %b %b %b %b %b", wta_reset, index, valid, no_winner,
                        ready, sleep, boost));
        wake();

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

        // fast sequence
        evaluate(4'b0010, 1'b1, 2'd1, 1'b1);
        evaluate(4'b0101, 1'b0, 2'd0, 1'b1);

        // the fast sequence samples win on the rising edge four cycles after release
        fast = 1'b1;
        win = 4'b0001;
        pulse_strobe();
        fast = 1'b0;
        cycles(1);
        check(wta_reset === 1'b0, "fast release at e1");
        cycles(3);
        win = 4'b0100;
        cycles(1);
        win = 4'b1000;
        check(valid === 1'b0, "fast: valid low at e5");
        cycles(1);
        check(valid === 1'b1 && index === 2'd2 && no_winner === 1'b0,
              $sformatf("fast: win at e5 decides, index %0d", index));

        // en low during an evaluation ends it in standby at once, with the gated clock stopped
        win = 4'b0001;
        pulse_strobe();
        stand_by();
        cycles(3);
        check(sleep === 1'b1 && valid === 1'b0 && wta_reset === 1'b1 && ready === 1'b0, "standby ends the evaluation");
        cycles(1);
        check(dut.gate.enable_latched === 1'b0 && dut.gated_clk === 1'b0, "gated clock stopped in standby");
        pulse_strobe();
        cycles(12);
        check(valid === 1'b0 && sleep === 1'b1, "strobe ignored in standby");
        wake();
        evaluate(4'b1000, 1'b1, 2'd3);

        // asynchronous reset mid-evaluation
        pulse_strobe();
        cycles(3);
        rst_n = 1'b0;
        #1;
        check(wta_reset === 1'b1 && valid === 1'b0 && sleep === 1'b1, "reset clears an evaluation");
        cycles(2);
        rst_n = 1'b1;
        wake();
        check(valid === 1'b0, "no decision after reset");
        evaluate(4'b0100, 1'b1, 2'd2);

        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
