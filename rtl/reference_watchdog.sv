`timescale 1ns / 1ps

module reference_watchdog #(
    parameter int LIMIT = 64
) (
    input  logic fb,
    input  logic reset_n,
    input  logic ref_toggle,
    output logic ref_lost
);

    localparam int WIDTH = $clog2(LIMIT + 1);
    localparam logic [WIDTH-1:0] FULL = LIMIT[WIDTH-1:0];

    logic toggle_synced;
    logic toggle_previous;
    logic [WIDTH-1:0] silent_edges;
    logic [WIDTH-1:0] silent_next;

    bit_sync toggle_sync (
        .clock  (fb),
        .reset_n(reset_n),
        .data   (ref_toggle),
        .synced (toggle_synced)
    );

    always_comb
        if (toggle_synced != toggle_previous)
            silent_next = '0;
        else if (silent_edges == FULL)
            silent_next = FULL;
        else
            silent_next = silent_edges + 1'b1;

    always_ff @(posedge fb or negedge reset_n)
        if (!reset_n) begin
            toggle_previous <= 1'b0;
            silent_edges <= '0;
            ref_lost <= 1'b0;
        end else begin
            toggle_previous <= toggle_synced;
            silent_edges <= silent_next;
            ref_lost <= silent_next == FULL;
        end

endmodule
