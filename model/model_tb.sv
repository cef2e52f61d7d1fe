`timescale 1ns / 1ps

// Reads +decisions=PATH, one decision a line: x0..x3 and t00..t33 in V, then four row offsets
// and four comparator offsets in uA. Prints one result line a decision.
module model_tb;

    localparam int VALUES = 28;
    localparam int WAIT_CYCLES = 20;

    real vdd;
    real x [0:3];
    real t [0:15];
    real row_offset_ua [0:3];
    real comparator_offset_ua [0:3];
    real row_ua [0:3];
    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b1;
    logic fast = 1'b0;
    logic strobe = 1'b0;
    logic [1:0] index;
    logic valid;
    logic no_winner;
    logic ready;
    logic sleep;
    logic boost;
    real standby_supply_ua;
    logic wta_reset;
    logic [3:0] win;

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

    always #10 clk = ~clk;

    initial begin
        string path;
        int handle;
        int fields;
        int decision;
        int cycles;
        real values [0:VALUES-1];

        if (!$value$plusargs("decisions=%s", path))
            $fatal(1, "model_tb: no +decisions=PATH given");
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "model_tb: no +vdd=VOLTS given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model_tb: cannot open %s", path);

        for (int k = 0; k < 4; k++) begin
            row_offset_ua[k] = 0.0;
            comparator_offset_ua[k] = 0.0;
            x[k] = 0.9;
        end
        for (int k = 0; k < 16; k++)
            t[k] = 0.9;

        // reset, asserted after time 0 so that the sequencer's flops see its falling edge
        #1;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        wait (ready === 1'b1);
        repeat (2) @(negedge clk);

        // one strobe a decision
        decision = 0;
        while (!$feof(handle)) begin
            fields = 0;
            for (int k = 0; k < VALUES; k++)
                fields += $fscanf(handle, " %f", values[k]);
            if (fields <= 0)
                break;
            if (fields != VALUES)
                $fatal(1, "model_tb: line %0d of %s has %0d values, not %0d", decision + 1, path,
                       fields, VALUES);
            for (int j = 0; j < 4; j++)
                x[j] = values[j];
            for (int k = 0; k < 16; k++)
                t[k] = values[4 + k];
            for (int k = 0; k < 4; k++) begin
                row_offset_ua[k] = values[20 + k];
                comparator_offset_ua[k] = values[24 + k];
            end

            strobe = 1'b1;
            @(negedge clk);
            strobe = 1'b0;
            cycles = 0;
            while (valid !== 1'b1 && cycles < WAIT_CYCLES) begin
                @(negedge clk);
                cycles++;
            end
            $display("decision %0d index %0d valid %0b no_winner %0b row_ua %.5f %.5f %.5f %.5f",
                     decision, index, valid, no_winner, row_ua[0], row_ua[1], row_ua[2], row_ua[3]);
            decision++;
            repeat (2) @(negedge clk);
        end
        $fclose(handle);
        $display("decisions %0d", decision);
        $finish;
    end

endmodule
