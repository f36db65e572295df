`timescale 1ns / 1ps

module traclk_logic (
    input  logic       \ref ,
    input  logic       fb,
    input  logic       lo,
    input  logic       hi,
    input  logic       reset_n,
    input  logic       reg_write,
    input  logic [2:0] reg_address,
    input  logic [7:0] reg_write_data,
    output logic [7:0] reg_read_data,
    output logic       bias_en,
    output logic       ring_en,
    output logic       preset,
    output logic       mode,
    output logic [3:0] band,
    output logic [4:0] code,
    output logic [4:0] ratio,
    output logic       locked,
    output logic       cal_fail,
    output logic       ref_lost,
    output logic       drift_lo,
    output logic       drift_hi
);

    localparam int COUNT_WIDTH = 10;

    // ref is a keyword of SystemVerilog, so the pin keeps its name escaped
    logic reference;

    assign reference = \ref ;

    // resets
    logic ref_reset_n;
    logic fb_reset_n;

    reset_sync ref_reset (
        .clock         (reference),
        .reset_n       (reset_n),
        .synced_reset_n(ref_reset_n)
    );

    reset_sync fb_reset (
        .clock         (fb),
        .reset_n       (reset_n),
        .synced_reset_n(fb_reset_n)
    );

    // feedback domain
    logic [COUNT_WIDTH-1:0] feedback_gray;
    logic ref_toggle;
    logic ref_lost_fb;

    feedback_counter #(
        .WIDTH(COUNT_WIDTH)
    ) counter (
        .fb     (fb),
        .reset_n(fb_reset_n),
        .gray   (feedback_gray)
    );

    reference_watchdog watchdog (
        .fb        (fb),
        .reset_n   (fb_reset_n),
        .ref_toggle(ref_toggle),
        .ref_lost  (ref_lost_fb)
    );

    // toggled on the falling edge, away from the feedback edge that samples it
    always_ff @(negedge reference or negedge ref_reset_n)
        if (!ref_reset_n)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= !ref_toggle;

    // reference domain
    logic ref_lost_synced;
    logic ref_lost_seen;
    logic enable;
    logic start;
    logic manual;
    logic relock;
    logic [3:0] band_setting;
    logic [7:0] settle;
    logic search_start;
    logic search_abort;
    logic search_done;
    logic search_in_range;
    logic search_preset;
    logic search_mode;
    logic [3:0] search_band;
    logic tracking;
    logic clear_status;
    logic lock_locked;
    logic lock_lost;
    logic lost_event;
    logic feedback_edge;
    logic [1:0] fail_cause;
    logic [1:0] restarts;
    logic [2:0] state;

    bit_sync ref_lost_sync (
        .clock  (reference),
        .reset_n(ref_reset_n),
        .data   (ref_lost_fb),
        .synced (ref_lost_synced)
    );

    always_ff @(posedge reference or negedge ref_reset_n)
        if (!ref_reset_n)
            ref_lost_seen <= 1'b0;
        else if (clear_status)
            ref_lost_seen <= 1'b0;
        else if (ref_lost_synced)
            ref_lost_seen <= 1'b1;

    register_block registers (
        .clock         (reference),
        .reset_n       (ref_reset_n),
        .reg_write     (reg_write),
        .reg_address   (reg_address),
        .reg_write_data(reg_write_data),
        .reg_read_data (reg_read_data),
        .band_update   (search_done && !manual),
        .band_result   (search_band),
        .status        ({2'b00, lock_lost, drift_hi, drift_lo, ref_lost, cal_fail, locked}),
        .state         ({1'b0, restarts, fail_cause, state}),
        .enable        (enable),
        .start         (start),
        .manual        (manual),
        .relock        (relock),
        .ndiv          (ratio),
        .icp           (code),
        .band          (band_setting),
        .settle        (settle)
    );

    sequencer control (
        .clock          (reference),
        .reset_n        (ref_reset_n),
        .enable         (enable),
        .start          (start),
        .relock         (relock),
        .search_done    (search_done),
        .search_in_range(search_in_range),
        .search_preset  (search_preset),
        .search_mode    (search_mode),
        .search_band    (search_band),
        .feedback_edge  (feedback_edge),
        .lost_event     (lost_event),
        .bias_en        (bias_en),
        .ring_en        (ring_en),
        .preset         (preset),
        .mode           (mode),
        .band           (band),
        .search_start   (search_start),
        .search_abort   (search_abort),
        .tracking       (tracking),
        .clear_status   (clear_status),
        .cal_fail       (cal_fail),
        .fail_cause     (fail_cause),
        .restarts       (restarts),
        .state          (state)
    );

    band_search search (
        .clock        (reference),
        .reset_n      (ref_reset_n),
        .start        (search_start),
        .abort        (search_abort),
        .manual       (manual),
        .manual_band  (band_setting),
        .settle_cycles(settle),
        .lo           (lo),
        .hi           (hi),
        .band         (search_band),
        .preset       (search_preset),
        .mode         (search_mode),
        .done         (search_done),
        .in_range     (search_in_range)
    );

    lock_detector #(
        .WIDTH(COUNT_WIDTH)
    ) lock (
        .clock        (reference),
        .reset_n      (ref_reset_n),
        .feedback_gray(feedback_gray),
        .active       (tracking),
        .ref_lost     (ref_lost_synced),
        .clear        (clear_status),
        .locked       (lock_locked),
        .lock_lost    (lock_lost),
        .lost_event   (lost_event),
        .feedback_edge(feedback_edge)
    );

    drift_monitor drift (
        .clock   (reference),
        .reset_n (ref_reset_n),
        .tracking(tracking),
        .lo      (lo),
        .hi      (hi),
        .drift_lo(drift_lo),
        .drift_hi(drift_hi)
    );

    // the feedback-domain watchdog must clear these while the reference, and so this logic, is stopped
    assign locked = lock_locked && !ref_lost_fb;
    assign ref_lost = ref_lost_seen || ref_lost_fb;

endmodule
