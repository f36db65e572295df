`timescale 1ns / 1ps

module logic_tb;

    localparam real MID = 0.875;
    localparam real GAIN = 0.47;
    localparam real BAND_STEP = 1.068;
    localparam real RAIL_LOW = 0.45;
    localparam real RAIL_HIGH = 1.30;
    localparam real REF_HZ = 50e6;

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] NDIV = 3'd1;
    localparam logic [2:0] ICP = 3'd2;
    localparam logic [2:0] BAND = 3'd3;
    localparam logic [2:0] SETTLE = 3'd4;
    localparam logic [2:0] STATUS = 3'd5;
    localparam logic [2:0] STATE = 3'd6;

    localparam logic [7:0] ENABLE = 8'h01;
    localparam logic [7:0] START = 8'h02;
    localparam logic [7:0] MANUAL = 8'h04;
    localparam logic [7:0] RELOCK = 8'h08;

    localparam int TRACK_STATE = 4;
    localparam int FAIL_STATE = 6;
    localparam int CAUSE_DRIFT = 1;
    localparam int CAUSE_STALL = 2;

    // pins
    logic ref_clock = 1'b0;
    logic fb;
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

    // reference
    bit ref_running = 1'b1;

    always begin
        #10;
        if (ref_running)
            ref_clock = !ref_clock;
    end

    // loop model: band frequencies at mid vctrl, a linear fractional gain, a slewing vctrl
    real band0_hz = 400e6;
    real drift_volts = 0.0;
    real offset_ns = 0.0;
    real forced_error = 0.0;
    real vctrl = MID;
    real target_volts = MID;
    real fb_half_ns = 10.0;
    bit clamped = 1'b0;
    bit settled = 1'b0;

    function automatic real band_hz(input int code_value);
        band_hz = band0_hz * BAND_STEP ** code_value;
    endfunction

    function automatic real toward(input real from, input real to, input real slew);
        if (to > from + slew)
            toward = from + slew;
        else if (to < from - slew)
            toward = from - slew;
        else
            toward = to;
    endfunction

    // ring: 0 starts on every enable, 1 never starts, 2 stays latched on the first enable only
    int ring_fault = 0;
    int ring_enables = 0;
    bit ring_running = 1'b0;

    always @(posedge ring_en) begin
        ring_enables++;
        #20;
        if (ring_en && (ring_fault == 0 || (ring_fault == 2 && ring_enables > 1)))
            ring_running = 1'b1;
    end

    always @(negedge ring_en)
        ring_running = 1'b0;

    always @(posedge ref_clock) begin
        real raw;
        real vco_hz;

        raw = MID + ((ratio * REF_HZ) / band_hz(band) - 1.0) / GAIN + drift_volts;
        clamped = raw < RAIL_LOW || raw > RAIL_HIGH;
        target_volts = raw < RAIL_LOW ? RAIL_LOW : (raw > RAIL_HIGH ? RAIL_HIGH : raw);

        // the pump drives vctrl up while no feedback edge reaches the PFD
        if (preset)
            vctrl = toward(vctrl, MID, 0.008);
        else if (ring_running)
            vctrl = toward(vctrl, target_volts, 0.025);
        else
            vctrl = toward(vctrl, RAIL_HIGH, 0.025);

        settled = ring_running && !preset && !clamped && (vctrl - target_volts) ** 2 < 0.03 ** 2;
        vco_hz = band_hz(band) * (1.0 + GAIN * (vctrl - MID - drift_volts));
        if (forced_error != 0.0)
            fb_half_ns = 10.0 / (1.0 + forced_error);
        else
            fb_half_ns = 0.5e9 * ratio / vco_hz;

        // comparators resolve 1.5 ns after the edge and hold for the cycle
        lo <= #1.5 vctrl < (mode ? MID - 0.08 : 0.55);
        hi <= #1.5 vctrl > (mode ? MID + 0.08 : 1.20);
    end

    // feedback: a delayed copy of the reference in lock, else free running
    logic fb_aligned = 1'b0;
    logic fb_free = 1'b0;
    logic extra_pulse = 1'b0;
    logic suppress = 1'b0;
    bit use_aligned;

    always @(ref_clock)
        fb_aligned <= #(20.0 + offset_ns) ref_clock;

    always begin
        if (!ring_running) begin
            fb_free = 1'b0;
            wait (ring_running);
        end else begin
            #(fb_half_ns) fb_free = !fb_free;
        end
    end

    assign use_aligned = settled && forced_error == 0.0 && ref_running;
    assign fb = ring_running && ((use_aligned ? fb_aligned : fb_free) || extra_pulse) && !suppress;

    // monitors
    int preset_rises = 0;
    int ring_pulses = 0;
    int band_changes_locked = 0;
    int lock_rises = 0;
    int fb_edges = 0;

    realtime bias_time;
    realtime preset_time;
    realtime ring_time;
    realtime release_time;

    always @(posedge bias_en) bias_time = $realtime;
    always @(posedge ring_en) ring_time = $realtime;
    always @(posedge preset) begin
        preset_rises++;
        preset_time = $realtime;
    end
    always @(negedge ring_en) if (bias_en) ring_pulses++;
    always @(band) if (locked) band_changes_locked++;
    always @(posedge locked) lock_rises++;
    always @(posedge fb) fb_edges++;

    // checks
    int failures = 0;
    int cases = 0;
    int checks = 0;
    string case_name;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s at %0t ns", case_name, what, $time / 1000);
        end
    endtask

    task automatic begin_case(input string name);
        cases++;
        case_name = name;
        $display("case %0d %s", cases, name);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clock);
    endtask

    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_clock);
        reg_address = address;
        reg_write_data = data;
        #3 reg_write = 1'b1;
        cycles(4);
        #3 reg_write = 1'b0;
        cycles(3);
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        reg_address = address;
        #1 data = reg_read_data;
    endtask

    function automatic int state_code();
        state_code = dut.state;
    endfunction

    task automatic restart(input real band0, input int fault);
        reset_n = 1'b0;
        ref_running = 1'b1;
        band0_hz = band0;
        drift_volts = 0.0;
        offset_ns = 0.0;
        forced_error = 0.0;
        ring_fault = fault;
        vctrl = MID;
        extra_pulse = 1'b0;
        suppress = 1'b0;
        cycles(3);
        reset_n = 1'b1;
        ring_enables = 0;
        preset_rises = 0;
        ring_pulses = 0;
        band_changes_locked = 0;
        lock_rises = 0;
        cycles(3);
    endtask

    // waits for a search to end in track or fail, counting cycles
    task automatic wait_search(input int limit, output int spent);
        spent = 0;
        while (spent < limit && !(state_code() == TRACK_STATE || state_code() == FAIL_STATE)) begin
            cycles(1);
            spent++;
        end
    endtask

    task automatic wait_lock(input int limit, output int spent);
        spent = 0;
        while (spent < limit && !locked) begin
            cycles(1);
            spent++;
        end
    endtask

    // lock windows start when tracking begins, so window ends are found from that edge
    int track_start = 0;
    int cycle_count = 0;

    always @(posedge ref_clock) cycle_count++;
    always @(posedge dut.tracking) track_start = cycle_count;

    task automatic until_window_middle();
        while ((cycle_count - track_start) % 128 != 64)
            cycles(1);
    endtask

    task automatic inject_extra_edge();
        @(negedge ref_clock);
        #5 extra_pulse = 1'b1;
        #1 extra_pulse = 1'b0;
    endtask

    task automatic suppress_edge();
        @(negedge ref_clock);
        #2 suppress = 1'b1;
        @(negedge ref_clock);
        #2 suppress = 1'b0;
    endtask

    // band 0 frequency that puts 800 MHz at a band position, at mid vctrl
    function automatic real band0_for(input real position);
        band0_for = 800e6 / BAND_STEP ** position;
    endfunction

    int spent;
    logic [7:0] value;
    real window_volts;
    int search_limit = 4000;

    initial begin
        restart(band0_for(8.0), 0);

        begin_case("reset values");
        read_register(CTRL, value);
        check(value == 8'h00, "CTRL reads 0");
        read_register(NDIV, value);
        check(value == 8'd16, "NDIV reads 16");
        read_register(ICP, value);
        check(value == 8'd16, "ICP reads 16");
        read_register(BAND, value);
        check(value == 8'd8, "BAND reads 8");
        read_register(SETTLE, value);
        check(value == 8'd64, "SETTLE reads 64");
        read_register(STATUS, value);
        check(value == 8'd0, "STATUS reads 0");
        read_register(STATE, value);
        check(value == 8'd0, "STATE reads 0");
        check(!bias_en && !ring_en && !preset && mode && band == 4'd8, "analog controls at reset");
        check(code == 5'd16 && ratio == 5'd16, "code and ratio at reset");
        check(!locked && !cal_fail && !ref_lost && !drift_lo && !drift_hi, "status pins at reset");
        cycles(300);
        check(!bias_en && !ring_en, "nothing starts before CTRL.enable");

        begin_case("register writes");
        write_register(NDIV, 8'd11);
        read_register(NDIV, value);
        check(value == 8'd16 && ratio == 5'd16, "NDIV 11 refused");
        write_register(NDIV, 8'd17);
        read_register(NDIV, value);
        check(value == 8'd16, "NDIV 17 refused");
        write_register(NDIV, 8'd44);
        read_register(NDIV, value);
        check(value == 8'd16, "NDIV 44 refused, its low bits are 12");
        write_register(NDIV, 8'd12);
        read_register(NDIV, value);
        check(value == 8'd12 && ratio == 5'd12, "NDIV 12 accepted");
        write_register(NDIV, 8'd14);
        check(ratio == 5'd14, "NDIV 14 accepted");
        write_register(ICP, 8'd13);
        check(code == 5'd13, "ICP drives code");
        write_register(BAND, 8'd3);
        read_register(BAND, value);
        check(value == 8'd3 && band == 4'd8, "BAND written, not applied until a start");
        write_register(SETTLE, 8'd200);
        read_register(SETTLE, value);
        check(value == 8'd200, "SETTLE written");
        write_register(CTRL, MANUAL | RELOCK | START);
        read_register(CTRL, value);
        check(value == (MANUAL | RELOCK), "CTRL reads back without start");
        check(!bias_en, "start without enable ignored");

        // start-up timing and a search that ends at 800 MHz
        begin_case("start-up sequence");
        restart(band0_for(8.3), 0);
        write_register(CTRL, ENABLE);
        cycles(250);
        check(bias_en, "bias_en follows enable");
        check(preset_time - bias_time == 64 * 20.0,
              $sformatf("preset %0.1f cycles after bias_en", (preset_time - bias_time) / 20.0));
        check(ring_time - preset_time == 128 * 20.0,
              $sformatf("ring_en %0.1f cycles after preset", (ring_time - preset_time) / 20.0));
        check(preset && mode && band == 4'd8, "search starts at band 8, preset, narrow taps");
        @(negedge preset);
        release_time = $realtime;
        @(posedge preset);
        check($realtime - release_time == (64 + 2) * 20.0,
              $sformatf("step released for %0.1f cycles with SETTLE 64", ($realtime - release_time) / 20.0));
        wait_search(search_limit, spent);
        check(state_code() == TRACK_STATE, "search ends in track");
        check(band == 4'd8, $sformatf("band 8 kept for a target at 8.3, read %0d", band));
        check(!mode && !preset, "track mode after the search");
        read_register(BAND, value);
        check(value == 8'd8, "BAND holds the search result");
        wait_lock(4 * 128 - 2, spent);
        check(!locked, "no lock before four windows");
        wait_lock(3 * 128, spent);
        check(locked, "locked within seven windows of tracking");
        cycles(20 * 128);
        check(locked && lock_rises == 1, "lock held 20 windows");
        read_register(STATUS, value);
        check(value == 8'h01, $sformatf("STATUS reads locked only, read %02h", value));

        // every band position, on a band and between two
        begin_case("search over every band");
        for (int position = 0; position <= 30; position++) begin
            restart(band0_for(position / 2.0), 0);
            write_register(CTRL, ENABLE);
            wait_search(search_limit, spent);
            window_volts = (ratio * REF_HZ / band_hz(band) - 1.0) / GAIN;
            check(state_code() == TRACK_STATE && !cal_fail,
                  $sformatf("position %0.1f ends in track", position / 2.0));
            check(window_volts ** 2 < 0.08 ** 2,
                  $sformatf("position %0.1f: band %0d leaves vctrl %0.3f V from mid",
                            position / 2.0, band, window_volts));
        end

        begin_case("fastest band");
        restart(band0_for(15.2), 0);
        write_register(CTRL, ENABLE);
        wait_search(search_limit, spent);
        check(band == 4'd15 && state_code() == TRACK_STATE, $sformatf("band 15 kept, read %0d", band));
        wait_lock(8 * 128, spent);
        check(locked, "locked on band 15");

        begin_case("calibration that cannot succeed, too fast");
        restart(band0_for(18.0), 0);
        write_register(CTRL, ENABLE);
        wait_search(search_limit, spent);
        check(cal_fail && state_code() == FAIL_STATE, "cal_fail set");
        check(band == 4'd15, $sformatf("band 15 kept, read %0d", band));
        read_register(STATE, value);
        check(value[4:3] == CAUSE_DRIFT, "cause reads drift taps");
        cycles(10 * 128);
        check(!locked && lock_rises == 0, "locked never asserted");

        begin_case("slowest band outside the window");
        // the neighbour read on the same side as the fourth step is kept
        restart(band0_for(-2.0), 0);
        write_register(CTRL, ENABLE);
        wait_search(search_limit, spent);
        check(band == 4'd0 && state_code() == TRACK_STATE, $sformatf("band 0 tracked, read %0d", band));
        wait_lock(8 * 128, spent);
        check(locked, "locked on band 0");

        begin_case("calibration that cannot succeed, too slow");
        restart(band0_for(-3.0), 0);
        write_register(CTRL, ENABLE);
        wait_search(search_limit, spent);
        check(cal_fail && band == 4'd0, $sformatf("cal_fail on band 0, read %0d", band));
        cycles(10 * 128);
        check(lock_rises == 0, "locked never asserted");

        begin_case("kept band between the drift taps");
        // band 4 leaves vctrl 0.25 V above mid: outside the window, inside the drift taps
        restart(800e6 / (BAND_STEP ** 4 * (1.0 + GAIN * 0.25)), 0);
        write_register(BAND, 8'd4);
        write_register(CTRL, ENABLE | MANUAL);
        wait_search(search_limit, spent);
        check(state_code() == TRACK_STATE && !cal_fail && band == 4'd4, "manual band 4 tracked");
        check(preset_rises == 1, $sformatf("one preset for the manual band, read %0d", preset_rises));
        wait_lock(8 * 128, spent);
        check(locked, "locked on manual band 4");

        begin_case("manual band outside the drift taps");
        restart(band0_for(10.0), 0);
        write_register(BAND, 8'd2);
        write_register(CTRL, ENABLE | MANUAL);
        wait_search(search_limit, spent);
        check(cal_fail && band == 4'd2, "cal_fail with manual band 2 kept");
        cycles(6 * 128);
        check(lock_rises == 0, "locked never asserted");

        begin_case("feedback edge 1 ns late");
        restart(band0_for(7.6), 0);
        offset_ns = 1.0;
        write_register(CTRL, ENABLE);
        wait_search(search_limit, spent);
        wait_lock(8 * 128, spent);
        check(locked, "locked");
        cycles(20 * 128);
        check(locked && lock_rises == 1, "held 20 windows");

        begin_case("feedback edge 1 ns early");
        restart(band0_for(7.6), 0);
        offset_ns = -1.0;
        write_register(CTRL, ENABLE);
        wait_search(search_limit, spent);
        wait_lock(8 * 128, spent);
        check(locked, "locked");
        cycles(20 * 128);
        check(locked && lock_rises == 1, "held 20 windows");

        begin_case("loop held 0.2 % slow");
        restart(band0_for(8.0), 0);
        write_register(CTRL, ENABLE);
        wait_search(search_limit, spent);
        forced_error = -0.002;
        cycles(40 * 128);
        check(lock_rises == 0, $sformatf("never locked, rose %0d times", lock_rises));

        begin_case("loop held 0.5 % slow");
        restart(band0_for(8.0), 0);
        write_register(CTRL, ENABLE);
        wait_search(search_limit, spent);
        forced_error = -0.005;
        cycles(40 * 128);
        check(lock_rises == 0, $sformatf("never locked, rose %0d times", lock_rises));

        begin_case("loop 0.1 % fast after lock");
        restart(band0_for(8.0), 0);
        write_register(CTRL, ENABLE);
        wait_search(search_limit, spent);
        wait_lock(8 * 128, spent);
        check(locked, "locked first");
        forced_error = 0.001;
        cycles(20 * 128);
        check(!locked || lock_rises > 1, "lock lost within 20 windows");
        read_register(STATUS, value);
        check(value[5], "sticky loss bit set");

        begin_case("count error kept across windows");
        restart(band0_for(8.0), 0);
        write_register(CTRL, ENABLE);
        wait_search(search_limit, spent);
        wait_lock(8 * 128, spent);
        spent = preset_rises;
        until_window_middle();
        inject_extra_edge();
        cycles(3 * 128);
        check(locked, "one extra edge keeps lock");
        inject_extra_edge();
        cycles(128);
        check(!locked, "a second extra edge three windows later loses lock");
        read_register(STATUS, value);
        check(value[5] && !value[0], "STATUS shows the loss");
        cycles(10 * 128);
        check(state_code() == TRACK_STATE && preset_rises == spent, "no search without CTRL.relock");

        begin_case("count error that cancels");
        restart(band0_for(8.0), 0);
        write_register(CTRL, ENABLE);
        wait_search(search_limit, spent);
        wait_lock(8 * 128, spent);
        until_window_middle();
        inject_extra_edge();
        cycles(2 * 128);
        suppress_edge();
        cycles(4 * 128);
        check(locked && lock_rises == 1, "an extra edge and a missing one keep lock");

        begin_case("relock after a loss");
        restart(band0_for(8.0), 0);
        write_register(CTRL, ENABLE | RELOCK);
        wait_search(search_limit, spent);
        wait_lock(8 * 128, spent);
        spent = preset_rises;
        until_window_middle();
        inject_extra_edge();
        cycles(128);
        inject_extra_edge();
        cycles(130);
        check(preset_rises > spent && mode, "loss with CTRL.relock starts a search");
        wait_search(search_limit, spent);
        wait_lock(8 * 128, spent);
        check(locked, "locked again");
        read_register(STATUS, value);
        check(value[5], "sticky loss bit kept");

        begin_case("start written while locked");
        write_register(CTRL, ENABLE | RELOCK | START);
        check(preset && !locked, "start begins a search");
        read_register(STATUS, value);
        check(!value[5], "sticky loss bit cleared by start");
        wait_search(search_limit, spent);
        wait_lock(8 * 128, spent);
        check(locked, "locked again");

        begin_case("drift flags in track");
        restart(band0_for(8.0), 0);
        write_register(CTRL, ENABLE);
        wait_search(search_limit, spent);
        wait_lock(8 * 128, spent);
        spent = preset_rises;
        for (int step = 0; step < 40; step++) begin
            drift_volts += 0.01;
            cycles(64);
        end
        check(drift_hi && !drift_lo, $sformatf("drift_hi at vctrl %0.3f V", vctrl));
        check(locked && lock_rises == 1, "lock kept on the comparators");
        check(band_changes_locked == 0 && preset_rises == spent, "band untouched");
        for (int step = 0; step < 80; step++) begin
            drift_volts -= 0.01;
            cycles(64);
        end
        check(drift_lo && !drift_hi, $sformatf("drift_lo at vctrl %0.3f V", vctrl));
        check(locked && lock_rises == 1 && band_changes_locked == 0, "lock and band kept");
        drift_volts = 0.0;
        cycles(200);
        check(!drift_lo && !drift_hi, "flags clear inside the drift taps");

        begin_case("dead ring");
        restart(band0_for(8.0), 1);
        write_register(CTRL, ENABLE);
        wait_search(search_limit, spent);
        check(cal_fail && state_code() == FAIL_STATE, "cal_fail after the restarts");
        check(ring_pulses == 3, $sformatf("three ring_en pulses, read %0d", ring_pulses));
        read_register(STATE, value);
        check(value[4:3] == CAUSE_STALL && value[6:5] == 2'd3, $sformatf("stall cause, STATE %02h", value));
        cycles(2000);
        check(ring_pulses == 3 && lock_rises == 0, "stopped");

        begin_case("dead ring with a manual band");
        restart(band0_for(8.0), 1);
        write_register(BAND, 8'd11);
        write_register(CTRL, ENABLE | MANUAL);
        wait_search(search_limit, spent);
        check(cal_fail && ring_pulses == 3 && band == 4'd11, "manual band kept through the restarts");

        begin_case("ring latched once");
        restart(band0_for(6.5), 2);
        write_register(CTRL, ENABLE);
        wait_search(search_limit, spent);
        wait_lock(8 * 128, spent);
        check(ring_pulses == 1 && !cal_fail && locked, "one restart, then lock");
        read_register(STATE, value);
        check(value[6:5] == 2'd1, "one restart counted");

        begin_case("stopped reference");
        restart(band0_for(8.0), 0);
        write_register(CTRL, ENABLE | RELOCK);
        wait_search(search_limit, spent);
        wait_lock(8 * 128, spent);
        @(posedge ref_clock);
        #3 ref_running = 1'b0;
        spent = fb_edges;
        wait (ref_lost);
        spent = fb_edges - spent;
        check(spent >= 64 && spent <= 68, $sformatf("ref_lost after %0d feedback edges", spent));
        check(!locked, "locked cleared while the reference is stopped");
        #2000 ref_running = 1'b1;
        spent = preset_rises;
        cycles(200);
        check(ref_lost, "ref_lost kept after the reference returns");
        read_register(STATUS, value);
        check(value[2] && value[5], "STATUS shows ref_lost and the loss");
        check(preset_rises > spent, "search restarted with CTRL.relock");
        wait_search(search_limit, spent);
        wait_lock(8 * 128, spent);
        check(locked, "locked again");

        begin_case("settle count");
        restart(band0_for(8.0), 0);
        write_register(SETTLE, 8'd20);
        write_register(CTRL, ENABLE);
        @(negedge preset);
        release_time = $realtime;
        @(posedge preset);
        check($realtime - release_time == (20 + 2) * 20.0,
              $sformatf("step released for %0.1f cycles with SETTLE 20", ($realtime - release_time) / 20.0));
        wait_search(search_limit, spent);
        check(state_code() == TRACK_STATE, "search ends with SETTLE 20");

        begin_case("enable cleared");
        write_register(CTRL, 8'h00);
        cycles(2);
        check(!bias_en && !ring_en && !preset && !locked, "everything off");
        check(state_code() == 0, "idle");

        $display("checks = %0d", checks);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // a hung case fails the run
    initial begin
        #20_000_000;
        $display("time-out in %s", case_name);
        $display("failures = %0d", failures + 1);
        $fatal(1);
    end

endmodule
