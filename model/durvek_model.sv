`timescale 1ns / 1ps

// Currents are in uA and voltages in V. Every coefficient comes from the table named by +params=PATH.
module durvek_analog_model (
    input  real        vdd,
    input  real        x [0:3],
    input  real        t [0:15],
    input  real        row_offset_ua [0:3],
    input  real        comparator_offset_ua [0:3],
    input  logic       wta_reset,
    input  logic       sleep,
    output logic [3:0] win,
    output real        row_ua [0:3],
    output real        standby_supply_ua
);

    // input dividers, pin source behind 1 kOhm to divided node
    real k_divider_x;
    real k_divider_t;

    // distance law, even in d
    real law_centre_v;
    real law_a0, law_a1, law_a2, law_a3;
    real law_b0, law_b1, law_b2, law_b3;
    real law_acc;

    // row amplifier
    real row_intercept_ua;
    real row_gain;
    real row_supply_ua_per_v;
    real vdd_fit;

    // winner-take-all and comparators
    real wta_tail_ua;
    real wta_width_ua;
    real comparator_trip_ua;
    // recorded only, since comparator_trip_ua already holds it
    real comparator_offset_ua_nominal;
    real decision_delay_ns;

    // standby
    real standby_ua;
    real wake_ns;

    localparam int NAMES = 23;

    // Icarus has no string arrays, so the table's names are kept in this function
    function automatic string name_of(input int index);
        case (index)
            0: return "k_divider_x";
            1: return "k_divider_t";
            2: return "law_centre_v";
            3: return "law_a0";
            4: return "law_a1";
            5: return "law_a2";
            6: return "law_a3";
            7: return "law_b0";
            8: return "law_b1";
            9: return "law_b2";
            10: return "law_b3";
            11: return "law_acc";
            12: return "row_intercept_ua";
            13: return "row_gain";
            14: return "row_supply_ua_per_v";
            15: return "vdd_fit";
            16: return "wta_tail_ua";
            17: return "wta_width_ua";
            18: return "comparator_trip_ua";
            19: return "comparator_offset_ua_nominal";
            20: return "decision_delay_ns";
            21: return "standby_ua";
            22: return "wake_ns";
            default: return "";
        endcase
    endfunction

    logic loaded = 1'b0;

    function automatic real cell_ua(input real x_div, input real t_div);
        real d2;
        real c;
        d2 = (x_div - t_div) ** 2;
        c = (x_div + t_div) / 2.0 - law_centre_v;
        return (law_a0 + law_b0 * c)
             + (law_a1 + law_b1 * c) * d2
             + (law_a2 + law_b2 * c) * d2 * d2
             + (law_a3 + law_b3 * c) * d2 * d2 * d2
             + law_acc * c * c;
    endfunction

    // parameter table
    initial begin : read_table
        string path;
        string name;
        string line;
        real value;
        int handle;
        int fields;
        bit found [0:NAMES-1];
        int number;
        int known;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "durvek_model: no +params=PATH given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "durvek_model: cannot open %s", path);

        number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0)
                break;
            number++;
            name = "";
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 || name.len() == 0 || name[0] == "#")
                continue;
            if (fields != 2)
                $fatal(1, "durvek_model: %s line %0d has no value: %s", path, number, line);
            known = -1;
            for (int index = 0; index < NAMES; index++)
                if (name_of(index) == name)
                    known = index;
            if (known < 0)
                $fatal(1, "durvek_model: %s line %0d has unknown name %s", path, number, name);
            if (found[known])
                $fatal(1, "durvek_model: %s line %0d repeats %s", path, number, name);
            found[known] = 1'b1;
            case (known)
                0: k_divider_x = value;
                1: k_divider_t = value;
                2: law_centre_v = value;
                3: law_a0 = value;
                4: law_a1 = value;
                5: law_a2 = value;
                6: law_a3 = value;
                7: law_b0 = value;
                8: law_b1 = value;
                9: law_b2 = value;
                10: law_b3 = value;
                11: law_acc = value;
                12: row_intercept_ua = value;
                13: row_gain = value;
                14: row_supply_ua_per_v = value;
                15: vdd_fit = value;
                16: wta_tail_ua = value;
                17: wta_width_ua = value;
                18: comparator_trip_ua = value;
                19: comparator_offset_ua_nominal = value;
                20: decision_delay_ns = value;
                21: standby_ua = value;
                22: wake_ns = value;
            endcase
        end
        $fclose(handle);

        for (int index = 0; index < NAMES; index++)
            if (!found[index])
                $fatal(1, "durvek_model: %s lacks %s", path, name_of(index));
        if (wta_width_ua <= 0.0 || decision_delay_ns < 0.0)
            $fatal(1, "durvek_model: %s has wta_width_ua %g and decision_delay_ns %g", path,
                   wta_width_ua, decision_delay_ns);
        if (standby_ua < 0.0 || wake_ns < 0.0)
            $fatal(1, "durvek_model: %s has standby_ua %g and wake_ns %g", path, standby_ua, wake_ns);
        loaded = 1'b1;
    end

    // rows
    real output_ua [0:3];
    logic [3:0] decision;

    always @* begin : analog
        real x_div [0:3];
        real distance;
        real largest;
        real total;
        real weight [0:3];

        if (loaded) begin
            for (int j = 0; j < 4; j++)
                x_div[j] = k_divider_x * x[j];
            for (int i = 0; i < 4; i++) begin
                distance = 0.0;
                for (int j = 0; j < 4; j++)
                    distance += cell_ua(x_div[j], k_divider_t * t[4*i + j]);
                row_ua[i] = row_intercept_ua - row_gain * distance
                          + row_supply_ua_per_v * (vdd - vdd_fit) + row_offset_ua[i];
            end

            // winner-take-all as a soft-max of the rows; the largest is taken out to keep exp in range
            largest = row_ua[0];
            for (int k = 1; k < 4; k++)
                if (row_ua[k] > largest)
                    largest = row_ua[k];
            total = 0.0;
            for (int k = 0; k < 4; k++) begin
                weight[k] = $exp((row_ua[k] - largest) / wta_width_ua);
                total += weight[k];
            end
            for (int k = 0; k < 4; k++) begin
                output_ua[k] = wta_tail_ua * weight[k] / total;
                decision[k] = output_ua[k] > comparator_trip_ua + comparator_offset_ua[k];
            end
        end else begin
            for (int k = 0; k < 4; k++) begin
                row_ua[k] = 0.0;
                output_ua[k] = 0.0;
            end
            decision = 4'b0000;
        end
    end

    // decision delay
    // Each release is numbered, so a reset that rises again before the delay ends cancels its decision.
    int release_count = 0;
    int settled_count = 0;
    logic settled = 1'b1;

    always @(posedge wta_reset) begin
        release_count = release_count + 1;
        settled = 1'b0;
    end

    always @(negedge wta_reset) begin
        release_count = release_count + 1;
        settled = 1'b0;
        settled_count <= #(decision_delay_ns) release_count;
    end

    always @(settled_count)
        if (settled_count == release_count && !wta_reset)
            settled = 1'b1;

    // wake
    // The bias and comparators are not modelled through their wake-up, so win is held low for wake_ns
    // after sleep falls. Each fall is numbered, so a sleep pulse inside the wait restarts it.
    int sleep_count = 0;
    int woken_count = 0;
    logic woken = 1'b0;

    always @(posedge sleep) begin
        sleep_count = sleep_count + 1;
        woken = 1'b0;
    end

    always @(negedge sleep) begin
        sleep_count = sleep_count + 1;
        woken = 1'b0;
        woken_count <= #(wake_ns) sleep_count;
    end

    always @(woken_count)
        if (woken_count == sleep_count && sleep === 1'b0)
            woken = 1'b1;

    // only the standby current is modelled, and the active supply is the idd bench's on transistors
    assign standby_supply_ua = (sleep === 1'b0) ? 0.0 : standby_ua;

    assign win = (woken && settled && wta_reset !== 1'b1) ? decision : 4'b0000;

endmodule


module durvek_model (
    input  real        vdd,
    input  real        x [0:3],
    input  real        t [0:15],
    input  real        row_offset_ua [0:3],
    input  real        comparator_offset_ua [0:3],
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       fast,
    input  logic       strobe,
    output logic [1:0] index,
    output logic       valid,
    output logic       no_winner,
    output logic       ready,
    output logic       sleep,
    output logic       boost,
    output logic       wta_reset,
    output logic [3:0] win,
    output real        row_ua [0:3],
    output real        standby_supply_ua
);

    durvek_analog_model analog (
        .vdd(vdd),
        .x(x),
        .t(t),
        .row_offset_ua(row_offset_ua),
        .comparator_offset_ua(comparator_offset_ua),
        .wta_reset(wta_reset),
        .sleep(sleep),
        .win(win),
        .row_ua(row_ua),
        .standby_supply_ua(standby_supply_ua)
    );

    sequencer control (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .fast(fast),
        .strobe(strobe),
        .win(win),
        .wta_reset(wta_reset),
        .index(index),
        .valid(valid),
        .no_winner(no_winner),
        .ready(ready),
        .sleep(sleep),
        .boost(boost)
    );

endmodule
