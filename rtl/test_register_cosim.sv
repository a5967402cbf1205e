// Test register for d_cosim

`timescale 1ns / 1ps

// Icarus under d_cosim takes one input vector and one output vector, so the
// pins are packed here as pins_in = {rst_n, sck, csb, sdi, fuse_code[2:0]}
// and pins_out = {sdo, test_en, q_en, gain[1:0], code[2:0]}.
module test_register_cosim (
    input  wire [6:0] pins_in,
    output wire [7:0] pins_out
);

    wire       sdo;
    wire       test_en;
    wire       q_en;
    wire [1:0] gain;
    wire [2:0] code;

    test_register register (
        .rst_n    (pins_in[6]),
        .sck      (pins_in[5]),
        .csb      (pins_in[4]),
        .sdi      (pins_in[3]),
        .fuse_code(pins_in[2:0]),
        .sdo      (sdo),
        .code     (code),
        .gain     (gain),
        .q_en     (q_en),
        .test_en  (test_en)
    );

    assign pins_out = {sdo, test_en, q_en, gain, code};

endmodule
