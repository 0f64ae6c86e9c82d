`timescale 1ps/1ps

module zaptile_ctrl_tb;

    localparam real VDD = 0.70;
    localparam real GAIN = 12.67;

    // logic
    logic       ref_clk = 1'b0, fb = 1'b0, rst_n = 1'b1;
    logic       lo_n, hi, sclk = 1'b0, sdata = 1'b0, sle = 1'b1;
    logic       pd_n, ld, pre_en, lock, fail, busy, refused, test_out;
    logic [3:0] band;
    logic [6:0] pc;
    logic [2:0] p, sel;
    logic [1:0] s, wsel;

    zaptile_ctrl dut (.*);

    always #2000 ref_clk = !ref_clk;

    // ring: f = f0 1.12^(band - 4) exp(g x + g2 x^2), x = v - 0.406 V, inside 1 to 12 GHz
    real drift = 1.0;

    function automatic real ring(input int index, input real v);
        real x, f;
        x = v - 0.406;
        f = 4.422e9 * (1.12 ** (index - 4)) * $exp(3.61 * x - 9.37 * x * x) * drift;
        if (f < 1.0e9) f = 1.0e9;
        if (f > 12.0e9) f = 12.0e9;
        return f;
    endfunction

    function automatic real tap_voltage(input logic [2:0] index);
        real fraction [5] = '{0.42, 0.50, 0.58, 0.66, 0.74};
        return fraction[(index > 3'd4) ? 4 : index] * VDD;
    endfunction

    // divider takes p and s when ld rises
    integer ratio = 12;

    always @(posedge ld) ratio = 4 * p + s;

    // oscillator phase in fb cycles, stepped every 100 ps
    real vc1 = 0.406, proportional = 0.0, theta = 0.0;

    always #100 begin
        theta = theta + ring(band, vc1 + proportional) / ratio * 100e-12;
        fb = (theta - $floor(theta)) < 0.5;
        if (pre_en) vc1 = vc1 + (tap_voltage(sel) - vc1) * 0.005;
    end

    // phase detector with a range of one cycle, pump Iu = vdd / 700 kOhm, R1 1 kOhm, C1 90 pF
    real error = 0.0, offset = 0.0;
    integer cycles = 0;

    always @(posedge ref_clk) begin
        cycles = cycles + 1;
        if (pre_en || pc == 0 || !pd_n) begin
            offset = theta - cycles + 0.3;
            error = 0.0;
        end else begin
            error = cycles - theta + offset;
            if (error > 1.0) begin
                offset = offset - (error - 1.0);
                error = 1.0;
            end else if (error < -1.0) begin
                offset = offset - (error + 1.0);
                error = -1.0;
            end
            vc1 = vc1 + pc * (VDD / 700.0e3) * 4.0e-9 * error / 90.0e-12;
        end
        proportional = pc * (VDD / 700.0) * error;
    end

    // window comparators on vc1, sampled on ref rising
    function automatic real low_threshold(input logic [1:0] segment);
        return (segment == 2'd0) ? 0.44 * VDD : tap_voltage(3'(segment));
    endfunction

    function automatic real high_threshold(input logic [1:0] segment);
        return (segment == 2'd3) ? 0.72 * VDD : tap_voltage(3'(segment) + 3'd1);
    endfunction

    always @(posedge ref_clk) begin
        lo_n <= !(vc1 < low_threshold(wsel));
        hi <= vc1 > high_threshold(wsel);
    end

    initial begin
        lo_n = 1'b1;
        hi = 1'b0;
    end

    // checks
    integer failures = 0, checks = 0;

    task automatic check(input string name, input logic ok);
        checks = checks + 1;
        if (!ok) failures = failures + 1;
        $display("check %s %0d", name, ok);
    endtask

    function automatic real ideal_code();
        real x, slope;
        x = vc1 - 0.406;
        slope = (3.61 - 2.0 * 9.37 * x) * 0.08 * VDD;
        return GAIN / slope;
    endfunction

    task automatic wait_lock(input integer limit_us, output logic settled);
        integer waited;
        waited = 0;
        settled = 1'b0;
        while (!(lock && !busy) && waited < limit_us * 250) begin
            @(posedge ref_clk);
            waited = waited + 1;
        end
        settled = lock && !busy;
        $display("state t=%0.2f us band %0d p %0d s %0d pc %0d wsel %0d vc1 %0.4f fail %0d ideal %0.1f",
                 $realtime / 1.0e6, band, p, s, pc, wsel, vc1, fail, ideal_code());
    endtask

    // frames at 31.25 MHz, off the ref_clk edges
    task automatic send(input logic [15:0] word);
        sle = 1'b0;
        #1300;
        for (int i = 15; i >= 0; i--) begin
            sdata = word[i];
            #16000 sclk = 1'b1;
            #16000 sclk = 1'b0;
        end
        // the frame takes effect within 4 ref_clk periods, and a hop raises busy 2 periods on
        #16000 sle = 1'b1;
        #40000;
    endtask

    task automatic request(input integer k);
        send({4'h0, 4'h0, 1'b0, 3'(k / 4), 2'b00, 2'(k % 4)});
    endtask

    task automatic control(input logic power_down, input logic auto_track);
        send({4'h1, 7'd0, 3'd0, auto_track, power_down});
    endtask

    task automatic limit(input logic [3:0] band_limit);
        send({4'h2, band_limit, 8'h00});
    endtask

    function automatic logic code_near_ideal();
        real ratio_to_ideal;
        ratio_to_ideal = pc / ideal_code();
        return (ratio_to_ideal > 0.9) && (ratio_to_ideal < 1.1);
    endfunction

    function automatic logic at_ratio(input integer k);
        return (4 * p + s == k) && (ratio == k);
    endfunction

    logic settled, opened, lock_was = 1'b1;
    integer lock_falls;
    logic [3:0] segments_seen;
    logic [3:0] band_before, band_seen;
    integer step_codes;
    integer code_before;
    integer step_code, step_wait;

    // p and s move on a falling edge of ref_clk while ld is low, and ld rises after them
    integer order_faults = 0, ps_moves = 0;
    realtime last_move = 0;

    always @(p or s) if (rst_n) begin
        ps_moves = ps_moves + 1;
        last_move = $realtime;
        if (ref_clk || ld || ($rtoi($realtime) % 4000) != 0) order_faults = order_faults + 1;
    end

    always @(posedge ld) if ($realtime - last_move < 1000) order_faults = order_faults + 1;

    // pre_en seen high during a stretch, and a search seen by its divider load at K = 12
    logic search_seen;

    always @(posedge ref_clk) begin
        if (pre_en) opened = 1'b1;
        if (pre_en && ld && p == 3'd3 && s == 2'd0) search_seen = 1'b1;
    end

    initial begin
        #1000 rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        control(1'b1, 1'b1);
        request(18);
        control(1'b0, 1'b1);

        // cold start at K = 18
        wait_lock(60, settled);
        check("cold_start_lock", settled && at_ratio(18) && !fail);
        check("cold_start_code", code_near_ideal());

        // hop inside the band, loop closed
        band_before = band;
        code_before = pc;
        opened = 1'b0;
        request(19);
        wait_lock(4, settled);
        check("hop_in_band_lock", settled && at_ratio(19) && !fail && band == band_before);
        check("hop_in_band_closed", !opened && pc != code_before);
        check("hop_in_band_code", code_near_ideal());

        // the ring slows within the window, so the table's entries stay; the band that the
        // table gives for K = 24 no longer reaches it, and a search must follow
        repeat (2000) begin
            @(posedge ref_clk);
            drift = drift * (1.0 - 1.1e-4);
        end
        check("slowed_lock_held", lock && at_ratio(19));
        opened = 1'b0;
        search_seen = 1'b0;
        request(24);
        wait_lock(80, settled);
        check("stale_entry_searches", settled && at_ratio(24) && !fail && search_seen);

        // warming: the ring slows, vc1 climbs through the segments and the band steps up
        band_before = band;
        band_seen = band;
        opened = 1'b0;
        segments_seen = '0;
        lock_falls = 0;
        step_codes = 0;
        step_wait = 0;
        repeat (5500) begin
            @(posedge ref_clk);
            drift = drift * (1.0 - 1.0e-4);
            segments_seen[wsel] = 1'b1;
            // the band steps first and the new band's code follows once its entry is trimmed
            if (band != band_seen) begin
                $display("state band step %0d to %0d pc %0d", band_seen, band, pc);
                band_seen = band;
                step_code = pc;
                step_wait = 200;
            end else if (step_wait > 0) begin
                step_wait = step_wait - 1;
                if (pc != step_code) begin
                    $display("state band %0d pc %0d to %0d", band, step_code, pc);
                    step_codes = step_codes + 1;
                    step_wait = 0;
                end
            end
            if (lock_was && !lock) lock_falls = lock_falls + 1;
            lock_was = lock;
        end
        wait_lock(10, settled);
        check("drift_band_step", settled && band > band_before && at_ratio(24));
        check("drift_step_code", step_codes == band - band_before);
        check("drift_segments", segments_seen[1] && segments_seen[2] && segments_seen[3]);
        check("drift_loop_closed", !opened);
        check("drift_lock_held", lock_falls == 0);
        check("drift_code", code_near_ideal());

        // hop across the range
        request(12);
        wait_lock(60, settled);
        check("hop_far_lock", settled && at_ratio(12) && !fail);
        check("hop_far_code", code_near_ideal());

        // illegal ratio: the frame is refused, fail stays low and nothing moves
        band_before = band;
        request(25);
        repeat (20) @(posedge ref_clk);
        check("illegal_ratio", refused && !fail && lock && !busy && at_ratio(12) && band == band_before);

        // unreachable under the band limit: fail, back to the last lock
        limit(4'd2);
        check("refused_clears", !refused);
        request(23);
        wait_lock(80, settled);
        check("unreachable_restores", settled && fail && at_ratio(12) && band == band_before);
        limit(4'd15);

        // a later request that succeeds clears fail
        request(16);
        wait_lock(60, settled);
        check("recovery_lock", settled && at_ratio(16) && !fail);

        // a sudden slowdown loses lock: the entry is dropped and a search runs
        opened = 1'b0;
        drift = drift * 0.7;
        repeat (100) @(posedge ref_clk);
        wait_lock(60, settled);
        check("loss_searches", settled && opened && !fail && at_ratio(16));

        // power down and up again, the ratio written in power-down
        control(1'b1, 1'b1);
        repeat (10) @(posedge ref_clk);
        check("power_down", !pd_n && pc == 0 && !busy && !lock);
        drift = 1.0;
        request(20);
        control(1'b0, 1'b1);
        wait_lock(60, settled);
        check("power_up_lock", settled && at_ratio(20) && !fail);

        // auto off: the ring slows past a segment end in lock and nothing follows it
        control(1'b0, 1'b0);
        band_before = band;
        code_before = pc;
        segments_seen = '0;
        lock_falls = 0;
        opened = 1'b0;
        step_codes = 0;
        repeat (2000) begin
            @(posedge ref_clk);
            drift = drift * (1.0 - 1.0e-4);
            segments_seen[wsel] = 1'b1;
            if (hi) step_codes = step_codes + 1;
            if (lock_was && !lock) lock_falls = lock_falls + 1;
            lock_was = lock;
        end
        check("auto_off_holds", lock_falls == 0 && band == band_before && pc == code_before && !opened
              && segments_seen == (4'b0001 << wsel) && step_codes > 0);
        control(1'b0, 1'b1);

        // no band reaches the first request: fallback at K = 12 with fail
        rst_n = 1'b0;
        #10000 rst_n = 1'b1;
        control(1'b1, 1'b1);
        limit(4'd1);
        request(24);
        control(1'b0, 1'b1);
        wait_lock(120, settled);
        check("fallback_lock", settled && fail && at_ratio(12));

        check("load_order", order_faults == 0 && ps_moves > 10);
        $display("failures %0d checks %0d", failures, checks);
        $display("done");
        $finish(0);
    end

endmodule
