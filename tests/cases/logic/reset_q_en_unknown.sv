// Register whose reset leaves q_en unknown
// expect unknown_outputs above 0

`timescale 1ns / 1ps

module test_register (
    input  logic       rst_n,
    input  logic       sck,
    input  logic       csb,
    input  logic       sdi,
    input  logic [2:0] fuse_code,
    output logic       sdo,
    output logic [2:0] code,
    output logic [1:0] gain,
    output logic       q_en,
    output logic       test_en
);

    localparam int FRAME_BITS = 7;

    logic [FRAME_BITS-1:0] shift;
    logic [2:0]            loaded_code;
    logic                  loaded;

    always_ff @(posedge sck or negedge rst_n) begin
        if (!rst_n)
            shift <= '0;
        else if (!csb)
            shift <= {shift[FRAME_BITS-2:0], sdi};
    end

    // Reset clears test_en, gain and the code but not q_en
    always_ff @(posedge csb or negedge rst_n) begin
        if (!rst_n) begin
            test_en <= 1'b0;
            gain <= 2'b00;
            loaded_code <= 3'd0;
            loaded <= 1'b0;
        end else begin
            test_en <= shift[FRAME_BITS-1];
            q_en <= shift[5];
            gain <= shift[4:3];
            if (shift[FRAME_BITS-1]) begin
                loaded_code <= shift[2:0];
                loaded <= 1'b1;
            end
        end
    end

    assign code = loaded ? loaded_code : fuse_code;
    assign sdo = shift[FRAME_BITS-1];

endmodule
