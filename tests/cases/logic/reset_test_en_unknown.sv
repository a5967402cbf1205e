// Register whose reset leaves test_en unknown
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
    output logic       test_en
);

    logic [3:0] shift;
    logic [2:0] loaded_code;
    logic       loaded;

    always_ff @(posedge sck or negedge rst_n) begin
        if (!rst_n)
            shift <= 4'b0100;
        else if (!csb)
            shift <= {shift[2:0], sdi};
    end

    // Reset clears the code but not test_en
    always_ff @(posedge csb or negedge rst_n) begin
        if (!rst_n) begin
            loaded_code <= 3'd4;
            loaded <= 1'b0;
        end else begin
            {test_en, loaded_code} <= shift;
            loaded <= 1'b1;
        end
    end

    assign code = loaded ? loaded_code : fuse_code;
    assign sdo = shift[3];

endmodule
