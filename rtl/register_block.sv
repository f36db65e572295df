`timescale 1ns / 1ps

module register_block (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       reg_write,
    input  logic [2:0] reg_address,
    input  logic [7:0] reg_write_data,
    output logic [7:0] reg_read_data,
    input  logic       band_update,
    input  logic [3:0] band_result,
    input  logic [7:0] status,
    input  logic [7:0] state,
    output logic       enable,
    output logic       start,
    output logic       manual,
    output logic       relock,
    output logic [4:0] ndiv,
    output logic [4:0] icp,
    output logic [3:0] band,
    output logic [7:0] settle
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] NDIV = 3'd1;
    localparam logic [2:0] ICP = 3'd2;
    localparam logic [2:0] BAND = 3'd3;
    localparam logic [2:0] SETTLE = 3'd4;
    localparam logic [2:0] STATUS = 3'd5;
    localparam logic [2:0] STATE = 3'd6;

    // the write strobe crosses into the reference domain, and address and data are held while it is high
    logic write_synced;
    logic write_previous;
    logic write_strobe;

    bit_sync write_sync (
        .clock  (clock),
        .reset_n(reset_n),
        .data   (reg_write),
        .synced (write_synced)
    );

    assign write_strobe = write_synced && !write_previous;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            write_previous <= 1'b0;
            enable <= 1'b0;
            start <= 1'b0;
            manual <= 1'b0;
            relock <= 1'b0;
            ndiv <= 5'd16;
            icp <= 5'd16;
            band <= 4'd8;
            settle <= 8'd64;
        end else begin
            write_previous <= write_synced;
            start <= 1'b0;

            if (band_update)
                band <= band_result;

            if (write_strobe)
                case (reg_address)
                    CTRL: begin
                        enable <= reg_write_data[0];
                        start <= reg_write_data[1];
                        manual <= reg_write_data[2];
                        relock <= reg_write_data[3];
                    end
                    NDIV:
                        if (reg_write_data >= 8'd12 && reg_write_data <= 8'd16)
                            ndiv <= reg_write_data[4:0];
                    ICP: icp <= reg_write_data[4:0];
                    BAND: band <= reg_write_data[3:0];
                    SETTLE: settle <= reg_write_data;
                    default: ;
                endcase
        end

    always_comb
        case (reg_address)
            CTRL: reg_read_data = {4'd0, relock, manual, 1'b0, enable};
            NDIV: reg_read_data = {3'd0, ndiv};
            ICP: reg_read_data = {3'd0, icp};
            BAND: reg_read_data = {4'd0, band};
            SETTLE: reg_read_data = settle;
            STATUS: reg_read_data = status;
            STATE: reg_read_data = state;
            default: reg_read_data = 8'd0;
        endcase

endmodule
