`timescale 1ns / 1ps

// one vector each way for d_cosim, because its bridge does not keep the order of separate ports
module traclk_logic_cosim (
    input  logic [16:0] inputs,
    output logic [30:0] outputs
);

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
    logic [7:0] reg_read_data;

    traclk_logic core (
        .\ref           (inputs[16]),
        .fb             (inputs[15]),
        .lo             (inputs[14]),
        .hi             (inputs[13]),
        .reset_n        (inputs[12]),
        .reg_write      (inputs[11]),
        .reg_address    (inputs[10:8]),
        .reg_write_data (inputs[7:0]),
        .reg_read_data  (reg_read_data),
        .bias_en        (bias_en),
        .ring_en        (ring_en),
        .preset         (preset),
        .mode           (mode),
        .band           (band),
        .code           (code),
        .ratio          (ratio),
        .locked         (locked),
        .cal_fail       (cal_fail),
        .ref_lost       (ref_lost),
        .drift_lo       (drift_lo),
        .drift_hi       (drift_hi)
    );

    assign outputs = {bias_en, ring_en, preset, mode, band, code, ratio,
                      locked, cal_fail, ref_lost, drift_lo, drift_hi, reg_read_data};

endmodule
