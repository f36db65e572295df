`timescale 1ns / 1ps

module feedback_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fb,
    input  logic             reset_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    assign count_next = count + 1'b1;

    // the gray code is a flop of its own, so the reference domain never sees a glitch
    always_ff @(posedge fb or negedge reset_n)
        if (!reset_n) begin
            count <= '0;
            gray <= '0;
        end else begin
            count <= count_next;
            gray <= count_next ^ (count_next >> 1);
        end

endmodule
