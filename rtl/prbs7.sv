// PRBS7 word generator
`timescale 1ns / 1ps

module prbs7 (
    input  logic [6:0]  state,
    output logic [15:0] word
);

    logic [22:0] sequence_bits;

    // Extend seven known bits of x^7 + x^6 + 1 by sixteen. state[0] is the
    // oldest bit and word[0] the first in time, so the next state is
    // word[15:9].
    always_comb begin
        sequence_bits[6:0] = state;
        for (int i = 0; i < 16; i++)
            sequence_bits[i + 7] = sequence_bits[i] ^ sequence_bits[i + 1];
    end

    assign word = sequence_bits[22:7];

endmodule
