`timescale 1ns / 1ps

module reset_test;

    logic ref_clock = 1'b0;
    logic fb = 1'b0;
    logic lo = 1'b0;
    logic hi = 1'b0;
    logic reset_n = 1'b1;
    logic reg_write = 1'b0;
    logic [2:0] reg_address = 3'd0;
    logic [7:0] reg_write_data = 8'd0;

    logic [7:0] reg_read_data;
    logic bias_en;
    logic ring_en;
    logic preset;
    logic mode;
    logic [3:0] band;
    logic [4:0] code;
    logic [4:0] ratio;
    logic locked;
    logic cal_fail;
    logic ref_lost;
    logic drift_lo;
    logic drift_hi;

    traclk_logic dut (
        .\ref          (ref_clock),
        .fb            (fb),
        .lo            (lo),
        .hi            (hi),
        .reset_n       (reset_n),
        .reg_write     (reg_write),
        .reg_address   (reg_address),
        .reg_write_data(reg_write_data),
        .reg_read_data (reg_read_data),
        .bias_en       (bias_en),
        .ring_en       (ring_en),
        .preset        (preset),
        .mode          (mode),
        .band          (band),
        .code          (code),
        .ratio         (ratio),
        .locked        (locked),
        .cal_fail      (cal_fail),
        .ref_lost      (ref_lost),
        .drift_lo      (drift_lo),
        .drift_hi      (drift_hi)
    );

    localparam int OUTPUT_BITS = 31;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] ever_unknown = '0;
    logic checking = 1'b0;
    int samples = 0;

    assign outputs = {reg_read_data, bias_en, ring_en, preset, mode, band, code, ratio,
                      locked, cal_fail, ref_lost, drift_lo, drift_hi};

    always #10 ref_clock = !ref_clock;

    // the ring runs only while enabled, 1 ns behind the reference once started
    always @(posedge ref_clock)
        if (ring_en === 1'b1)
            fb <= #1 1'b1;
    always @(negedge ref_clock)
        fb <= #1 1'b0;

    always @(outputs or ref_clock or fb or reset_n)
        if (checking) begin
            samples++;
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    ever_unknown[i] = 1'b1;
        end

    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        reg_address = address;
        reg_write_data = data;
        #1 reg_write = 1'b1;
        repeat (4) @(posedge ref_clock);
        #1 reg_write = 1'b0;
        repeat (2) @(posedge ref_clock);
    endtask

    initial begin
        int unknown;

        #3 reset_n = 1'b0;
        #0.1 checking = 1'b1;
        #200 reset_n = 1'b1;
        #2000;

        // walk the start-up and every readable register
        write_register(3'd0, 8'h01);
        #40000;
        for (int address = 0; address < 8; address++) begin
            reg_address = address[2:0];
            #5;
        end

        // reset again while running
        #3 reset_n = 1'b0;
        #200 reset_n = 1'b1;
        #2000;

        unknown = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            unknown += ever_unknown[i];
        if (unknown != 0)
            $display("unknown bits %b", ever_unknown);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
