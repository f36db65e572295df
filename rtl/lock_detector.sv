`timescale 1ns / 1ps

module lock_detector #(
    parameter int WIDTH = 10,
    parameter int WINDOW = 128
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] feedback_gray,
    input  logic             active,
    input  logic             ref_lost,
    input  logic             clear,
    output logic             locked,
    output logic             lock_lost,
    output logic             lost_event,
    output logic             feedback_edge
);

    localparam int WINDOW_BITS = $clog2(WINDOW);

    // capture on the falling edge, half a period from the feedback edge in lock
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_synced;

    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) begin
            gray_meta <= '0;
            gray_synced <= '0;
        end else begin
            gray_meta <= feedback_gray;
            gray_synced <= gray_meta;
        end

    // gray to binary
    logic [WIDTH-1:0] count;

    for (genvar i = 0; i < WIDTH; i++) begin : binary
        assign count[i] = ^gray_synced[WIDTH-1:i];
    end

    // window error against the reference count
    logic [WINDOW_BITS-1:0] window;
    logic [WIDTH-1:0] window_start;
    logic [WIDTH-1:0] count_previous;
    logic [WIDTH-1:0] delta;
    logic signed [WIDTH+1:0] error;
    logic good;

    assign delta = count - window_start;
    assign error = $signed({2'b00, delta}) - WINDOW;
    assign good = error >= -1 && error <= 1;

    // last three errors of a good run, and the running balance while locked
    logic signed [1:0] error_low;
    logic signed [1:0] history0;
    logic signed [1:0] history1;
    logic signed [1:0] history2;
    logic [2:0] run;
    logic signed [1:0] balance;
    logic signed [3:0] run_sum;
    logic signed [WIDTH+2:0] balance_next;
    logic window_end;
    logic balance_out;

    assign window_end = window == WINDOW - 1;
    assign error_low = error[1:0];
    assign run_sum = error_low + history0 + history1 + history2;
    assign balance_next = error + balance;
    assign balance_out = balance_next >= 2 || balance_next <= -2;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            window <= '0;
            window_start <= '0;
            count_previous <= '0;
            history0 <= '0;
            history1 <= '0;
            history2 <= '0;
            run <= '0;
            balance <= '0;
            locked <= 1'b0;
            lock_lost <= 1'b0;
            lost_event <= 1'b0;
            feedback_edge <= 1'b0;
        end else begin
            count_previous <= count;
            feedback_edge <= count != count_previous;
            lost_event <= 1'b0;
            if (clear)
                lock_lost <= 1'b0;

            if (!active || ref_lost) begin
                window <= '0;
                window_start <= count;
                run <= '0;
                balance <= '0;
                if (locked) begin
                    locked <= 1'b0;
                    lock_lost <= !clear;
                    lost_event <= active;
                end
            end else if (window_end) begin
                window <= '0;
                window_start <= count;
                if (locked) begin
                    if (balance_out) begin
                        locked <= 1'b0;
                        lock_lost <= 1'b1;
                        lost_event <= 1'b1;
                        run <= '0;
                        balance <= '0;
                    end else begin
                        balance <= balance_next[1:0];
                    end
                end else if (good) begin
                    history0 <= error_low;
                    history1 <= history0;
                    history2 <= history1;
                    if (run != 3'd4)
                        run <= run + 1'b1;
                    if (run >= 3'd3 && run_sum == 0) begin
                        locked <= 1'b1;
                        balance <= '0;
                    end
                end else begin
                    run <= '0;
                end
            end else begin
                window <= window + 1'b1;
            end
        end

endmodule
