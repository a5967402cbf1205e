// Serial test register reset test

`timescale 1ns / 1ps

module test_register_reset_tb;

    // Cover every value of sck, csb, sdi and fuse_code, each known or
    // unknown before the reset
    localparam int PATTERNS = 1024;
    localparam int WIDTH = 8;

    logic rst_n = 1'bx;
    logic resolved = 1'b0;
    wire [WIDTH * PATTERNS - 1:0] outputs;

    for (genvar pattern = 0; pattern < PATTERNS; pattern++) begin : instance_pattern
        localparam logic [2:0] FUSE = pattern[2:0];
        localparam logic SDI = pattern[3];
        localparam logic CSB = pattern[4];
        localparam logic SCK = pattern[5];
        localparam logic [3:0] UNKNOWN = pattern[9:6];

        wire       sck = (UNKNOWN[0] && !resolved) ? 1'bx : SCK;
        wire       csb = (UNKNOWN[1] && !resolved) ? 1'bx : CSB;
        wire       sdi = (UNKNOWN[2] && !resolved) ? 1'bx : SDI;
        wire [2:0] fuse_code = (UNKNOWN[3] && !resolved) ? 3'bxxx : FUSE;
        wire       sdo;
        wire [2:0] code;
        wire [1:0] gain;
        wire       q_en;
        wire       test_en;

        test_register register (
            .rst_n    (rst_n),
            .sck      (sck),
            .csb      (csb),
            .sdi      (sdi),
            .fuse_code(fuse_code),
            .sdo      (sdo),
            .code     (code),
            .gain     (gain),
            .q_en     (q_en),
            .test_en  (test_en)
        );

        assign outputs[WIDTH * pattern +: WIDTH] = {sdo, test_en, q_en, gain, code};
    end

    int unknown_outputs = 0;

    // Count output bits that are x or z
    task automatic count_unknown(input string phase);
        int found = 0;
        for (int index = 0; index < WIDTH * PATTERNS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (found < 10)
                    $display("unknown %s: pattern %0d, output bit %0d is %b",
                             phase, index / WIDTH, index % WIDTH, outputs[index]);
                found++;
            end
        $display("%s: %0d of %0d output bits unknown", phase, found, WIDTH * PATTERNS);
        unknown_outputs += found;
    endtask

    initial begin
        $display("test_register_reset_tb: %0d input patterns", PATTERNS);

        // Assert reset over unknown inputs, then resolve them
        #10 rst_n = 1'b0;
        #10 resolved = 1'b1;
        #10 count_unknown("reset asserted");

        // Release reset with every input held
        #10 rst_n = 1'b1;
        #10 count_unknown("reset released");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
