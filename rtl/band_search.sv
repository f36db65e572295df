`timescale 1ns / 1ps

module band_search #(
    parameter int PRESET_CYCLES = 128
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic       abort,
    input  logic       manual,
    input  logic [3:0] manual_band,
    input  logic [7:0] settle_cycles,
    input  logic       lo,
    input  logic       hi,
    output logic [3:0] band,
    output logic       preset,
    output logic       mode,
    output logic       done,
    output logic       in_range
);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] PRESET = 2'd1;
    localparam logic [1:0] SETTLE = 2'd2;

    // steps 0 to 3 halve the stride, step 4 tries the neighbour, step 5 checks the drift taps
    localparam logic [2:0] NEIGHBOUR = 3'd4;
    localparam logic [2:0] CHECK = 3'd5;

    logic [1:0] phase;
    logic [2:0] step;
    logic [8:0] cycles;
    logic [3:0] fourth_band;
    logic fourth_faster;
    logic [3:0] stride;
    logic in_window;
    logic faster;
    logic read_now;

    assign in_window = !lo && !hi;
    assign faster = hi;

    // the comparators sample vrep SETTLE cycles after the preset pin falls, and their answer is read one cycle later
    assign read_now = phase == SETTLE && cycles == {1'b0, settle_cycles} + 9'd1;
    assign preset = phase == PRESET;
    assign mode = step != CHECK;

    always_comb
        case (step)
            3'd0: stride = 4'd4;
            3'd1: stride = 4'd2;
            default: stride = 4'd1;
        endcase

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            phase <= IDLE;
            step <= 3'd0;
            cycles <= '0;
            band <= 4'd8;
            fourth_band <= 4'd8;
            fourth_faster <= 1'b0;
            done <= 1'b0;
            in_range <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                phase <= PRESET;
                cycles <= '0;
                band <= manual ? manual_band : 4'd8;
                step <= manual ? CHECK : 3'd0;
                in_range <= 1'b0;
            end else if (abort) begin
                phase <= IDLE;
            end else begin
                case (phase)
                    PRESET:
                        if (cycles == PRESET_CYCLES - 1) begin
                            phase <= SETTLE;
                            cycles <= '0;
                        end else begin
                            cycles <= cycles + 1'b1;
                        end
                    SETTLE:
                        if (!read_now) begin
                            cycles <= cycles + 1'b1;
                        end else begin
                            phase <= PRESET;
                            cycles <= '0;
                            if (step == CHECK) begin
                                phase <= IDLE;
                                done <= 1'b1;
                                in_range <= in_window;
                            end else if (in_window) begin
                                step <= CHECK;
                            end else if (step == NEIGHBOUR) begin
                                // neither inside: the neighbour is nearer when both read on one side
                                step <= CHECK;
                                if (faster != fourth_faster)
                                    band <= fourth_band;
                            end else if (step == 3'd3) begin
                                fourth_band <= band;
                                fourth_faster <= faster;
                                if (faster && band != 4'd15) begin
                                    band <= band + 1'b1;
                                    step <= NEIGHBOUR;
                                end else if (!faster && band != 4'd0) begin
                                    band <= band - 1'b1;
                                    step <= NEIGHBOUR;
                                end else begin
                                    step <= CHECK;
                                end
                            end else begin
                                band <= faster ? band + stride : band - stride;
                                step <= step + 1'b1;
                            end
                        end
                    default: ;
                endcase
            end
        end

endmodule
