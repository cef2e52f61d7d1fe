`timescale 1ns / 1ps

module durvek_tb;

    localparam real PERIOD_NS = 20.0;
    localparam real STROBE_TO_VALID_NS = 250.0;
    localparam int MAX_VECTORS = 64;
    localparam real FAST_STROBE_TO_VALID_NS = 140.0;
    localparam int WATCHDOG_CYCLES = 12000;

    // sequence lengths, kept here so that a changed default in the sequencer is caught
    localparam int RESET_CYCLES = 2;
    localparam int EVAL_CYCLES = 5;
    localparam int FAST_RESET_CYCLES = 1;
    localparam int FAST_EVAL_CYCLES = 3;
    localparam int BOOST_CYCLES = 36;
    localparam int WAKE_CYCLES = 48;

    real        vdd = 1.8;
    real        x [0:3];
    real        t [0:15];
    real        row_offset_ua [0:3];
    real        comparator_offset_ua [0:3];
    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'bx;
    logic       fast = 1'b0;
    logic       strobe = 1'b0;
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

    int checks = 0;
    int failures = 0;

    // from the parameter table
    real wta_tail_ua;
    real comparator_trip_ua;
    real decision_delay_ns;
    real standby_ua;
    real wake_ns;

    // vectors from the file, twenty pins each
    int  vector_count = 0;
    real vector_pins [0:MAX_VECTORS*20-1];
    int  vector_winner [0:MAX_VECTORS-1];
    string vector_name [0:MAX_VECTORS-1];

    // event times
    int      reset_pulses = 0;
    realtime reset_rise = 0.0;
    realtime reset_fall = 0.0;
    realtime strobe_rise = 0.0;
    realtime valid_rise = 0.0;
    realtime win_change = 0.0;
    bit      win_changed = 1'b0;
    realtime en_rise = 0.0;
    realtime reset_release = 0.0;
    realtime sleep_rise = 0.0;
    realtime sleep_fall = 0.0;
    realtime ready_rise = 0.0;
    realtime boost_rise = 0.0;
    realtime boost_fall = 0.0;
    realtime woken_rise = 0.0;
    int      gated_edges = 0;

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

    always @(posedge wta_reset) begin
        reset_pulses++;
        reset_rise = $realtime;
    end

    always @(negedge wta_reset) begin
        reset_fall = $realtime;
        win_changed = 1'b0;
    end

    always @(win)
        if (wta_reset === 1'b0 && !win_changed) begin
            win_changed = 1'b1;
            win_change = $realtime;
        end

    always @(posedge valid) valid_rise = $realtime;
    always @(posedge en) en_rise = $realtime;
    always @(posedge rst_n) reset_release = $realtime;
    always @(posedge sleep) sleep_rise = $realtime;
    always @(negedge sleep) sleep_fall = $realtime;
    always @(posedge ready) ready_rise = $realtime;
    always @(posedge boost) boost_rise = $realtime;
    always @(negedge boost) boost_fall = $realtime;
    always @(posedge dut.analog.woken) woken_rise = $realtime;
    always @(posedge dut.control.gated_clk) gated_edges++;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // the winner-take-all must be quiet while it is reset
    always @(posedge clk) begin
        #1;
        if (wta_reset === 1'b1)
            check(win === 4'b0000, $sformatf("win %b while wta_reset is high", win));
    end

    // standby holds every output, and nothing is decided before ready
    always @(posedge clk) begin
        #1;
        if (sleep === 1'b1)
            check(wta_reset === 1'b1 && index === 2'd0 && valid === 1'b0 && no_winner === 1'b0
                  && ready === 1'b0 && boost === 1'b0 && win === 4'b0000
                  && standby_supply_ua == standby_ua,
                  $sformatf("standby: wta_reset %b index %0d valid %b no_winner %b ready %b boost %b win %b supply %.2f uA",
                            wta_reset, index, valid, no_winner, ready, boost, win, standby_supply_ua));
        else if (sleep === 1'b0 && ready !== 1'b1)
            check(wta_reset === 1'b1 && valid === 1'b0 && no_winner === 1'b0 && standby_supply_ua == 0.0,
                  $sformatf("waking: wta_reset %b valid %b no_winner %b", wta_reset, valid, no_winner));
        else
            check(sleep === 1'b0 && ready === 1'b1, $sformatf("sleep %b and ready %b known", sleep, ready));
    end

    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        $fatal(1, "durvek_tb: no end after %0d cycles", WATCHDOG_CYCLES);
    end

    // the model reads the parameter table, and the bench takes its values once loaded
    task automatic read_table();
        wait (dut.analog.loaded === 1'b1);
        wta_tail_ua = dut.analog.wta_tail_ua;
        comparator_trip_ua = dut.analog.comparator_trip_ua;
        decision_delay_ns = dut.analog.decision_delay_ns;
        standby_ua = dut.analog.standby_ua;
        wake_ns = dut.analog.wake_ns;
    endtask

    // lines are name,x0..x3,t00..t33,winner after a comment and a header
    task automatic read_vectors();
        string path;
        string line;
        string field;
        int handle;
        int start;
        int column;
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "durvek_tb: no +vectors=PATH given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "durvek_tb: cannot open %s", path);
        while ($fgets(line, handle) != 0) begin
            while (line.len() > 0 && (line[line.len()-1] == "\n" || line[line.len()-1] == "\r"))
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#" || line.substr(0, 4) == "name,")
                continue;
            if (vector_count == MAX_VECTORS)
                $fatal(1, "durvek_tb: more than %0d vectors in %s", MAX_VECTORS, path);
            start = 0;
            column = 0;
            for (int position = 0; position <= line.len(); position++)
                if (position == line.len() || line[position] == ",") begin
                    field = line.substr(start, position - 1);
                    if (column == 0)
                        vector_name[vector_count] = field;
                    else if (column <= 20)
                        vector_pins[vector_count*20 + column - 1] = field.atoreal();
                    else if (column == 21)
                        vector_winner[vector_count] = field.atoi();
                    column++;
                    start = position + 1;
                end
            if (column != 22)
                $fatal(1, "durvek_tb: %s has %0d fields in: %s", path, column, line);
            vector_count++;
        end
        $fclose(handle);
        if (vector_count == 0)
            $fatal(1, "durvek_tb: no vectors in %s", path);
    endtask

    // stimulus

    task automatic apply_vector(input int number);
        for (int j = 0; j < 4; j++)
            x[j] = vector_pins[number*20 + j];
        for (int k = 0; k < 16; k++)
            t[k] = vector_pins[number*20 + 4 + k];
    endtask

    // features at mid-range; each template row is either on them or 0.3 V away on every feature
    task automatic apply_rows(input bit [3:0] near);
        for (int j = 0; j < 4; j++)
            x[j] = 0.9;
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++)
                t[4*i + j] = near[i] ? 0.9 : 0.6;
    endtask

    task automatic clear_offsets();
        for (int k = 0; k < 4; k++) begin
            row_offset_ua[k] = 0.0;
            comparator_offset_ua[k] = 0.0;
        end
    endtask

    // inputs change 2 ns after a rising edge
    task automatic next_edge();
        @(posedge clk);
        #2;
    endtask

    task automatic idle(input int count);
        repeat (count) next_edge();
    endtask

    task automatic launch(output realtime sample_edge);
        strobe = 1'b1;
        strobe_rise = $realtime;
        @(posedge clk);
        sample_edge = $realtime;
        #2;
        strobe = 1'b0;
    endtask

    // expected is the winning row, or -1 when no_winner must be set; short selects the fast sequence
    task automatic evaluate_sequence(input int expected, input string label, input bit short);
        realtime sample_edge;
        realtime capture_edge;
        int pulses;
        int reset_cycles;
        int output_edge;
        real limit_ns;
        reset_cycles = short ? FAST_RESET_CYCLES : RESET_CYCLES;
        output_edge = short ? FAST_RESET_CYCLES + FAST_EVAL_CYCLES + 2 : RESET_CYCLES + EVAL_CYCLES + 2;
        limit_ns = short ? FAST_STROBE_TO_VALID_NS : STROBE_TO_VALID_NS;
        pulses = reset_pulses;
        fast = short;
        launch(sample_edge);
        capture_edge = sample_edge + (output_edge - (short ? 1 : 2)) * PERIOD_NS;

        check(wta_reset === 1'b1, {label, ": wta_reset rises at the sampling edge"});
        check(valid === 1'b0 && no_winner === 1'b0 && index === 2'd0,
              {label, ": a new strobe clears index, valid and no_winner"});
        for (int cycle = 1; cycle < reset_cycles; cycle++) begin
            next_edge();
            check(wta_reset === 1'b1, $sformatf("%s: wta_reset held through cycle %0d", label, cycle + 1));
        end
        next_edge();
        check(wta_reset === 1'b0, $sformatf("%s: wta_reset released %0d cycles after sampling", label, reset_cycles));
        check(reset_fall - reset_rise > reset_cycles * PERIOD_NS - 0.01
              && reset_fall - reset_rise < reset_cycles * PERIOD_NS + 0.01,
              $sformatf("%s: wta_reset high for %.2f ns", label, reset_fall - reset_rise));
        check(capture_edge - reset_fall > decision_delay_ns,
              $sformatf("%s: capture %.1f ns after release, decision delay %.1f ns", label,
                        capture_edge - reset_fall, decision_delay_ns));
        check(capture_edge - reset_fall > (short ? FAST_EVAL_CYCLES + 1 : EVAL_CYCLES) * PERIOD_NS - 0.01
              && capture_edge - reset_fall < (short ? FAST_EVAL_CYCLES + 1 : EVAL_CYCLES) * PERIOD_NS + 0.01,
              $sformatf("%s: capture edge %.1f ns after release", label, capture_edge - reset_fall));
        repeat (output_edge - reset_cycles - 1) begin
            next_edge();
            check(valid === 1'b0, {label, ": valid low before the output edge"});
        end
        next_edge();

        check(valid === 1'b1, $sformatf("%s: valid %0d cycles after sampling", label, output_edge));
        check(valid_rise - sample_edge < output_edge * PERIOD_NS + 0.01,
              $sformatf("%s: valid %.1f ns after the sampling edge", label, valid_rise - sample_edge));
        check(valid_rise - strobe_rise <= limit_ns,
              $sformatf("%s: strobe to valid %.1f ns", label, valid_rise - strobe_rise));
        check(reset_pulses == pulses + 1, $sformatf("%s: %0d wta_reset pulses for one strobe", label,
                                                    reset_pulses - pulses));
        if (expected < 0) begin
            check(no_winner === 1'b1, $sformatf("%s: no_winner set, win %b", label, win));
        end else begin
            check(no_winner === 1'b0, $sformatf("%s: no_winner clear, win %b", label, win));
            check(index === expected[1:0], $sformatf("%s: index %0d, expected %0d", label, index, expected));
            check(win_changed && win_change >= reset_fall + decision_delay_ns - 0.001,
                  $sformatf("%s: comparators settle %.1f ns after release", label, win_change - reset_fall));
            check(win_changed && win_change < capture_edge,
                  $sformatf("%s: comparators settle before the capture edge", label));
        end
    endtask

    task automatic evaluate(input int expected, input string label);
        evaluate_sequence(expected, label, 1'b0);
    endtask

    // first rising clk edge after a time
    function automatic realtime edge_after(input realtime moment);
        return PERIOD_NS / 2.0 + PERIOD_NS * ($floor((moment - PERIOD_NS / 2.0) / PERIOD_NS) + 1.0);
    endfunction

    // en raised and held; sleep and boost follow at once, boost falls on edge BOOST_CYCLES and ready
    // rises on edge WAKE_CYCLES, counting the first rising clk edge after en (or rst_n) as edge 1
    task automatic wake(input string label);
        realtime raised;
        realtime first_edge;
        raised = en === 1'b1 && en_rise < reset_release ? reset_release : $realtime;
        if (en === 1'b1 && en_rise > reset_release)
            raised = en_rise;
        en = 1'b1;
        first_edge = edge_after(raised);
        wait (ready === 1'b1);
        next_edge();
        check(sleep_fall == raised, $sformatf("%s: sleep falls %.1f ns after en", label, sleep_fall - raised));
        check(boost_rise == raised, $sformatf("%s: boost rises %.1f ns after en", label, boost_rise - raised));
        check(ready_rise - first_edge > (WAKE_CYCLES - 1) * PERIOD_NS - 0.01
              && ready_rise - first_edge < (WAKE_CYCLES - 1) * PERIOD_NS + 0.01,
              $sformatf("%s: ready %.1f ns after en, on edge %0d expected", label, ready_rise - raised,
                        WAKE_CYCLES));
        check(boost_fall - first_edge > (BOOST_CYCLES - 1) * PERIOD_NS - 0.01
              && boost_fall - first_edge < (BOOST_CYCLES - 1) * PERIOD_NS + 0.01,
              $sformatf("%s: boost falls %.1f ns after en, on edge %0d expected", label, boost_fall - raised,
                        BOOST_CYCLES));
        check(woken_rise - sleep_fall > wake_ns - 0.01 && woken_rise - sleep_fall < wake_ns + 0.01,
              $sformatf("%s: model awake %.1f ns after sleep falls, wake_ns %.1f", label,
                        woken_rise - sleep_fall, wake_ns));
        check(ready_rise >= woken_rise,
              $sformatf("%s: ready %.1f ns before the model wakes", label, woken_rise - ready_rise));
        check(wta_reset === 1'b0 && valid === 1'b0 && boost === 1'b0 && standby_supply_ua == 0.0,
              $sformatf("%s: idle after ready, wta_reset %b valid %b boost %b", label, wta_reset, valid, boost));
    endtask

    // en lowered; sleep rises and the outputs take their standby values at once, then the gated clock
    // stays stopped
    task automatic stand_by(input int count, input string label);
        realtime lowered;
        int edges;
        en = 1'b0;
        lowered = $realtime;
        #0.1;
        check(sleep === 1'b1 && sleep_rise <= lowered && boost === 1'b0 && ready === 1'b0 && valid === 1'b0
              && wta_reset === 1'b1 && index === 2'd0 && no_winner === 1'b0,
              $sformatf("%s: standby outputs as en falls, sleep %b boost %b ready %b valid %b", label, sleep,
                        boost, ready, valid));
        idle(3);
        check(sleep === 1'b1, {label, ": sleep high"});
        next_edge();
        edges = gated_edges;
        idle(count);
        check(gated_edges == edges, $sformatf("%s: %0d gated clock edges in %0d cycles of standby", label,
                                              gated_edges - edges, count));
        check(sleep === 1'b1 && valid === 1'b0 && ready === 1'b0, {label, ": still in standby"});
    endtask

    // outputs must not move for count cycles while the inputs change
    task automatic hold_outputs(input int count, input string label);
        logic [1:0] held_index;
        logic held_valid;
        logic held_no_winner;
        held_index = index;
        held_valid = valid;
        held_no_winner = no_winner;
        for (int cycle = 0; cycle < count; cycle++) begin
            apply_rows(4'b0001 << (cycle % 4));
            next_edge();
            check(index === held_index && valid === held_valid && no_winner === held_no_winner,
                  $sformatf("%s: outputs held between strobes, cycle %0d", label, cycle));
        end
    endtask

    task automatic reset_for(input int count);
        rst_n = 1'b0;
        idle(count);
        rst_n = 1'b1;
    endtask

    initial begin : cases
        realtime sample_edge;
        int pulses;
        string label;

        $timeformat(-9, 1, " ns", 0);
        read_table();
        read_vectors();
        clear_offsets();
        apply_rows(4'b0001);

        // power-up reset, asserted after time 0 with en unknown so that the falling edge of the gated
        // domain's reset is seen
        #1;
        rst_n = 1'b0;
        #1;
        en = 1'b0;
        check(wta_reset === 1'b1 && valid === 1'b0 && no_winner === 1'b0 && index === 2'd0
              && ready === 1'b0 && sleep === 1'b1 && boost === 1'b0,
              "standby outputs during reset");
        idle(2);
        rst_n = 1'b1;
        idle(2);
        check(wta_reset === 1'b1 && valid === 1'b0 && no_winner === 1'b0 && index === 2'd0
              && ready === 1'b0 && sleep === 1'b1,
              "standby after reset with en low");
        stand_by(20, "power-up standby");
        check(standby_supply_ua == standby_ua, $sformatf("standby supply %.2f uA", standby_supply_ua));
        wake("power-up wake");

        // one clear winner per row
        for (int row = 0; row < 4; row++) begin
            apply_rows(4'b0001 << row);
            evaluate(row, $sformatf("clear row %0d", row));
            idle(2);
        end

        // vectors from the file, back to back
        for (int number = 0; number < vector_count; number++) begin
            apply_vector(number);
            evaluate(vector_winner[number], vector_name[number]);
        end

        // index and flags held between strobes
        apply_rows(4'b0100);
        evaluate(2, "before the hold");
        hold_outputs(20, "winner held");

        // a tie of two rows leaves both comparators low
        apply_rows(4'b0110);
        evaluate(-1, "tie of rows 1 and 2");
        check(win === 4'b0000, $sformatf("tie: no comparator high, win %b", win));
        hold_outputs(10, "no_winner held");

        // every row equal
        apply_rows(4'b1111);
        evaluate(-1, "four rows equal");
        check(win === 4'b0000, $sformatf("four rows equal: no comparator high, win %b", win));

        // trips lowered below the shared current, so two comparators are high at a tie
        apply_rows(4'b1001);
        comparator_offset_ua[0] = wta_tail_ua / 2.0 - comparator_trip_ua - 1.0;
        comparator_offset_ua[3] = wta_tail_ua / 2.0 - comparator_trip_ua - 1.0;
        evaluate(-1, "tie with lowered trips");
        check(win === 4'b1001, $sformatf("tie with lowered trips: comparators 0 and 3 high, win %b", win));
        clear_offsets();

        // the comparators are sampled at the seventh edge, so a later change of the inputs is too late
        apply_rows(4'b0100);
        launch(sample_edge);
        idle(7);
        apply_rows(4'b0001);
        idle(2);
        check(valid === 1'b1 && index === 2'd2 && no_winner === 1'b0,
              $sformatf("inputs changed after the capture edge: index %0d", index));

        // a new strobe clears the decision it finds
        apply_rows(4'b1000);
        evaluate(3, "decision before the next strobe");
        check(valid === 1'b1, "valid set before the next strobe");
        apply_rows(4'b0010);
        evaluate(1, "next strobe");

        // a strobe held high starts one evaluation
        apply_rows(4'b0001);
        pulses = reset_pulses;
        strobe = 1'b1;
        strobe_rise = $realtime;
        idle(30);
        check(reset_pulses == pulses + 1, $sformatf("held strobe: %0d wta_reset pulses", reset_pulses - pulses));
        check(valid === 1'b1 && index === 2'd0 && no_winner === 1'b0, "held strobe: one decision");
        check(valid_rise - strobe_rise <= STROBE_TO_VALID_NS,
              $sformatf("held strobe: strobe to valid %.1f ns", valid_rise - strobe_rise));
        strobe = 1'b0;
        idle(3);
        check(valid === 1'b1 && index === 2'd0, "held strobe: decision kept when strobe falls");

        // a strobe during the evaluation restarts it, and the later vector decides
        apply_rows(4'b0001);
        pulses = reset_pulses;
        launch(sample_edge);
        idle(2 + int'($ceil((decision_delay_ns + 1.0) / PERIOD_NS)));
        check(win === 4'b0001, $sformatf("restart: first evaluation under way, win %b", win));
        apply_rows(4'b1000);
        evaluate(3, "restart during the evaluation");
        check(reset_pulses == pulses + 2, "restart: wta_reset pulses again");

        // strobes on alternate cycles keep restarting the reset
        apply_rows(4'b0100);
        pulses = reset_pulses;
        launch(sample_edge);
        for (int repeat_count = 0; repeat_count < 3; repeat_count++) begin
            next_edge();
            check(wta_reset === 1'b1 && valid === 1'b0, "repeated strobes: still in reset");
            launch(sample_edge);
        end
        next_edge();
        check(wta_reset === 1'b1, "repeated strobes: wta_reset held through the last start");
        next_edge();
        check(wta_reset === 1'b0, "repeated strobes: wta_reset released two cycles after the last start");
        idle(6);
        check(valid === 1'b0, "repeated strobes: no early decision");
        next_edge();
        check(valid === 1'b1 && index === 2'd2 && no_winner === 1'b0, "repeated strobes: one decision");
        check(valid_rise - sample_edge < 9 * PERIOD_NS + 0.01, "repeated strobes: valid nine cycles after the last start");
        check(reset_pulses == pulses + 1, "repeated strobes: one wta_reset pulse");

        // reset during the winner-take-all reset
        apply_rows(4'b0010);
        launch(sample_edge);
        #5;
        rst_n = 1'b0;
        #1;
        check(wta_reset === 1'b1 && valid === 1'b0 && no_winner === 1'b0 && index === 2'd0
              && sleep === 1'b1 && ready === 1'b0,
              "reset in the wta_reset phase clears the outputs");
        idle(2);
        rst_n = 1'b1;
        idle(12);
        check(valid === 1'b0 && wta_reset === 1'b1 && ready === 1'b0,
              "no decision after a reset in the wta_reset phase");
        wake("wake after a reset in the wta_reset phase");

        // reset during the evaluation
        evaluate(1, "before the reset in the evaluation");
        pulses = reset_pulses;
        launch(sample_edge);
        idle(4);
        #5;
        rst_n = 1'b0;
        #1;
        check(wta_reset === 1'b1 && valid === 1'b0 && no_winner === 1'b0 && index === 2'd0
              && sleep === 1'b1 && ready === 1'b0,
              "reset in the evaluation clears the outputs");
        idle(2);
        rst_n = 1'b1;
        idle(12);
        // the strobe's pulse, and the reset's own, which holds wta_reset until ready
        check(valid === 1'b0 && reset_pulses == pulses + 2, "no decision after a reset in the evaluation");
        wake("wake after a reset in the evaluation");
        evaluate(1, "first strobe after the reset in the evaluation");

        // reset while a decision is held
        apply_rows(4'b1000);
        evaluate(3, "before the reset of a held decision");
        #5;
        rst_n = 1'b0;
        #1;
        check(wta_reset === 1'b1 && valid === 1'b0 && no_winner === 1'b0 && index === 2'd0
              && sleep === 1'b1 && ready === 1'b0,
              "reset clears a held decision");
        idle(2);
        rst_n = 1'b1;
        idle(2);
        wake("wake after the reset of a held decision");
        apply_rows(4'b0100);
        evaluate(2, "first strobe after the reset of a held decision");

        // fast sequence
        apply_rows(4'b0010);
        evaluate_sequence(1, "fast row 1", 1'b1);
        apply_rows(4'b1000);
        evaluate_sequence(3, "fast row 3", 1'b1);
        apply_rows(4'b0110);
        evaluate_sequence(-1, "fast tie of rows 1 and 2", 1'b1);
        apply_rows(4'b0001);
        evaluate_sequence(0, "normal after fast", 1'b0);

        // fast raised during a normal evaluation counts from the next strobe
        apply_rows(4'b0100);
        fast = 1'b0;
        launch(sample_edge);
        fast = 1'b1;
        idle(6);
        check(valid === 1'b0, "fast raised mid-evaluation: no decision at the fast output edge");
        idle(3);
        check(valid === 1'b1 && index === 2'd2 && valid_rise - sample_edge > 9 * PERIOD_NS - 0.01,
              $sformatf("fast raised mid-evaluation: valid %.1f ns after sampling", valid_rise - sample_edge));
        evaluate_sequence(2, "fast at the next strobe", 1'b1);

        // fast lowered during a fast evaluation
        apply_rows(4'b1000);
        fast = 1'b1;
        launch(sample_edge);
        fast = 1'b0;
        idle(6);
        check(valid === 1'b1 && index === 2'd3 && valid_rise - sample_edge < 6 * PERIOD_NS + 0.01,
              $sformatf("fast lowered mid-evaluation: valid %.1f ns after sampling", valid_rise - sample_edge));
        evaluate(3, "normal at the next strobe");

        // fast unknown between strobes
        fast = 1'bx;
        idle(5);
        check(valid === 1'b1 && index === 2'd3 && no_winner === 1'b0 && wta_reset === 1'b0,
              "fast unknown between strobes leaves the decision");
        fast = 1'b0;

        // standby entered during the evaluation ends it without a decision
        apply_rows(4'b0001);
        pulses = reset_pulses;
        launch(sample_edge);
        idle(3);
        stand_by(40, "standby during the evaluation");
        check(valid_rise < sample_edge, "standby during the evaluation: no decision");
        wake("wake after standby during the evaluation");
        check(valid === 1'b0 && index === 2'd0, "wake after standby: no decision held");
        evaluate(0, "first strobe after standby");

        // standby entered in the wta_reset phase, and on the output edge
        apply_rows(4'b0100);
        launch(sample_edge);
        en = 1'b0;
        idle(3);
        check(sleep === 1'b1 && valid === 1'b0, "standby in the wta_reset phase");
        wake("wake after standby in the wta_reset phase");
        launch(sample_edge);
        idle(5);
        en = 1'b0;
        idle(3);
        check(sleep === 1'b1 && valid === 1'b0 && valid_rise < sample_edge, "standby as the decision is due");
        wake("wake after standby as the decision was due");
        evaluate(2, "first strobe after standby as the decision was due");

        // en low for one sampled cycle while busy
        apply_rows(4'b1000);
        launch(sample_edge);
        idle(1);
        en = 1'b0;
        next_edge();
        en = 1'b1;
        idle(4);
        check(sleep_rise > sample_edge && valid === 1'b0 && ready === 1'b0,
              "en toggled while busy: standby taken and the evaluation ended");
        idle(10);
        check(valid_rise < sample_edge, "en toggled while busy: no decision");
        wake("wake after en toggled while busy");
        evaluate(3, "first strobe after en toggled while busy");

        // en low between two edges is taken at once and ends the evaluation
        apply_rows(4'b0010);
        pulses = reset_pulses;
        launch(sample_edge);
        idle(2);
        #3;
        en = 1'b0;
        #5;
        check(sleep === 1'b1 && valid === 1'b0 && wta_reset === 1'b1 && ready === 1'b0,
              "en glitch between edges: standby at once");
        en = 1'b1;
        #0.1;
        check(sleep === 1'b0 && boost === 1'b1, "en glitch between edges: the wake starts as en rises");
        idle(8);
        check(sleep_rise > sample_edge && valid === 1'b0 && valid_rise < sample_edge,
              "en glitch between edges: no decision");
        wake("wake after an en glitch");
        apply_rows(4'b0010);
        evaluate(1, "first strobe after an en glitch");

        // strobes before ready are ignored, including one still high when ready rises
        apply_rows(4'b0100);
        stand_by(5, "standby before early strobes");
        en = 1'b1;
        idle(10);
        pulses = reset_pulses;
        launch(sample_edge);
        idle(5);
        check(valid === 1'b0 && ready === 1'b0, "strobe before ready: no decision");
        strobe = 1'b1;
        wait (ready === 1'b1);
        idle(15);
        check(valid === 1'b0 && valid_rise < sample_edge && reset_pulses == pulses,
              "strobe before ready: ignored, also when held through ready");
        strobe = 1'b0;
        idle(1);
        evaluate(2, "first strobe after ready");

        // reset while in standby keeps standby, and en then wakes the macro normally
        stand_by(5, "standby before reset");
        #5;
        rst_n = 1'b0;
        #1;
        check(sleep === 1'b1 && wta_reset === 1'b1 && valid === 1'b0 && ready === 1'b0 && boost === 1'b0,
              "reset in standby: standby outputs");
        idle(2);
        rst_n = 1'b1;
        stand_by(20, "standby after reset in standby");
        wake("wake after reset in standby");
        apply_rows(4'b0001);
        evaluate_sequence(0, "fast strobe after reset in standby", 1'b1);

        check(checks > 0, "checks were made");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
