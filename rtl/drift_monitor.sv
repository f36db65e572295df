`timescale 1ns / 1ps

module drift_monitor (
    input  logic clock,
    input  logic reset_n,
    input  logic tracking,
    input  logic lo,
    input  logic hi,
    output logic drift_lo,
    output logic drift_hi
);

    // flags only: the band is never touched from here
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            drift_lo <= 1'b0;
            drift_hi <= 1'b0;
        end else begin
            drift_lo <= tracking && lo;
            drift_hi <= tracking && hi;
        end

endmodule
