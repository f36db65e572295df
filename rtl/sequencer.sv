`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES = 64,
    parameter int PRESET_CYCLES = 128,
    parameter int RING_OFF_CYCLES = 4,
    parameter int STALL_CYCLES = 16,
    parameter int RESTART_LIMIT = 3
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       start,
    input  logic       relock,
    input  logic       search_done,
    input  logic       search_in_range,
    input  logic       search_preset,
    input  logic       search_mode,
    input  logic [3:0] search_band,
    input  logic       feedback_edge,
    input  logic       lost_event,
    output logic       bias_en,
    output logic       ring_en,
    output logic       preset,
    output logic       mode,
    output logic [3:0] band,
    output logic       search_start,
    output logic       search_abort,
    output logic       tracking,
    output logic       clear_status,
    output logic       cal_fail,
    output logic [1:0] fail_cause,
    output logic [1:0] restarts,
    output logic [2:0] state
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] BIAS = 3'd1;
    localparam logic [2:0] PRESET = 3'd2;
    localparam logic [2:0] SEARCH = 3'd3;
    localparam logic [2:0] TRACK = 3'd4;
    localparam logic [2:0] RESTART = 3'd5;
    localparam logic [2:0] FAIL = 3'd6;

    localparam logic [1:0] CAUSE_NONE = 2'd0;
    localparam logic [1:0] CAUSE_DRIFT = 2'd1;
    localparam logic [1:0] CAUSE_STALL = 2'd2;

    logic [7:0] cycles;
    logic [4:0] silent;
    logic ring_running;
    logic stall;

    // stall: no feedback edge for a whole window while the ring is enabled
    assign ring_running = state == SEARCH || state == TRACK;
    assign stall = ring_running && silent == STALL_CYCLES - 1 && !feedback_edge;
    assign tracking = state == TRACK;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            silent <= '0;
        else if (!ring_running || feedback_edge || stall)
            silent <= '0;
        else
            silent <= silent + 1'b1;

    // next state
    logic [2:0] state_next;
    logic [7:0] cycles_next;
    logic [1:0] restarts_next;
    logic [1:0] cause_next;
    logic fail_next;
    logic clear_next;

    always_comb begin
        state_next = state;
        cycles_next = cycles + 1'b1;
        restarts_next = restarts;
        cause_next = fail_cause;
        fail_next = cal_fail;
        search_start = 1'b0;
        search_abort = 1'b0;
        clear_next = 1'b0;

        if (!enable) begin
            state_next = IDLE;
            search_abort = state != IDLE;
        end else begin
            case (state)
                IDLE: begin
                    state_next = BIAS;
                    cycles_next = '0;
                    restarts_next = '0;
                    cause_next = CAUSE_NONE;
                    fail_next = 1'b0;
                    clear_next = 1'b1;
                end

                BIAS:
                    if (cycles == BIAS_CYCLES - 1) begin
                        state_next = PRESET;
                        cycles_next = '0;
                    end

                PRESET:
                    if (cycles == PRESET_CYCLES - 1) begin
                        state_next = SEARCH;
                        search_start = 1'b1;
                    end

                RESTART:
                    if (cycles == RING_OFF_CYCLES - 1) begin
                        state_next = SEARCH;
                        search_start = 1'b1;
                    end

                default:
                    // search, track and fail
                    if (start) begin
                        state_next = SEARCH;
                        search_start = 1'b1;
                        restarts_next = '0;
                        cause_next = CAUSE_NONE;
                        fail_next = 1'b0;
                        clear_next = 1'b1;
                    end else if (stall) begin
                        search_abort = 1'b1;
                        cycles_next = '0;
                        if (restarts == RESTART_LIMIT) begin
                            state_next = FAIL;
                            cause_next = CAUSE_STALL;
                            fail_next = 1'b1;
                        end else begin
                            state_next = RESTART;
                            restarts_next = restarts + 1'b1;
                        end
                    end else if (state == SEARCH && search_done) begin
                        if (search_in_range) begin
                            state_next = TRACK;
                        end else begin
                            state_next = FAIL;
                            cause_next = CAUSE_DRIFT;
                            fail_next = 1'b1;
                        end
                    end else if (state == TRACK && lost_event && relock) begin
                        state_next = SEARCH;
                        search_start = 1'b1;
                    end
            endcase
        end
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            cycles <= '0;
            restarts <= '0;
            cal_fail <= 1'b0;
            fail_cause <= CAUSE_NONE;
            clear_status <= 1'b0;
        end else begin
            clear_status <= clear_next;
            state <= state_next;
            cycles <= cycles_next;
            restarts <= restarts_next;
            cal_fail <= fail_next;
            fail_cause <= cause_next;
        end

    // pins are driven from flops of their own, so they never glitch, one cycle behind the state
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            bias_en <= 1'b0;
            ring_en <= 1'b0;
            preset <= 1'b0;
            mode <= 1'b1;
            band <= 4'd8;
        end else begin
            bias_en <= state != IDLE;
            ring_en <= state == SEARCH || state == TRACK || state == FAIL;
            preset <= state == PRESET || (state == SEARCH && search_preset);
            mode <= state == SEARCH ? search_mode : !(state == TRACK || state == FAIL);
            band <= search_band;
        end

endmodule
