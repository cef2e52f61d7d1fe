`timescale 1ns / 1ps

// ngspice's d_cosim takes one input and one output vector, and maps the
// first node of each of its lists to the top bit
module sequencer_cosim (
    input  logic [8:0] pins_in,
    output logic [7:0] pins_out
);

    sequencer sequencer (
        .clk       (pins_in[8]),
        .rst_n     (pins_in[7]),
        .en        (pins_in[6]),
        .fast      (pins_in[5]),
        .strobe    (pins_in[4]),
        .win       ({pins_in[0], pins_in[1], pins_in[2], pins_in[3]}),
        .wta_reset (pins_out[7]),
        .index     ({pins_out[5], pins_out[6]}),
        .valid     (pins_out[4]),
        .no_winner (pins_out[3]),
        .ready     (pins_out[2]),
        .sleep     (pins_out[1]),
        .boost     (pins_out[0])
    );

endmodule
