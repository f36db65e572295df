`timescale 1ns / 1ps

module reset_sync (
    input  logic clock,
    input  logic reset_n,
    output logic synced_reset_n
);

    logic stage;

    // asserted at once, released on the second clock edge
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            stage <= 1'b0;
            synced_reset_n <= 1'b0;
        end else begin
            stage <= 1'b1;
            synced_reset_n <= stage;
        end

endmodule
