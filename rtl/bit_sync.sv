`timescale 1ns / 1ps

module bit_sync (
    input  logic clock,
    input  logic reset_n,
    input  logic data,
    output logic synced
);

    logic stage;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            stage <= 1'b0;
            synced <= 1'b0;
        end else begin
            stage <= data;
            synced <= stage;
        end

endmodule
