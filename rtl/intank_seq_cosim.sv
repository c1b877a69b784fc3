`timescale 1ns / 1ps

// intank_seq with one input and one output vector, for d_cosim in ngspice
module intank_seq_cosim (
    input  logic [12:0] pins_in,
    output logic [12:0] pins_out
);

    // d_cosim connects vector bits most significant first, so pins_in[12] is the first input node.
    intank_seq sequencer (
        .clk         (pins_in[12]),
        .reset_n     (pins_in[11]),
        .tx_request  (pins_in[10]),
        .range_select(pins_in[9]),
        .coarse_word (pins_in[8:5]),
        .fine_word   (pins_in[4:0]),
        .bias_en     (pins_out[12]),
        .en          (pins_out[11]),
        .ready       (pins_out[10]),
        .range       (pins_out[9]),
        .coarse      (pins_out[8:5]),
        .fine        (pins_out[4:0])
    );

endmodule
