`timescale 1ps/1ps

module zaptile_seq #(
    parameter int POWER_WAIT = 64,
    parameter int PRESET_WAIT = 32,
    parameter int LOAD_WAIT = 16,
    parameter int LOCK_TIMEOUT = 512,
    parameter int BLANK_WAIT = 6,
    parameter int END_WAIT = 128,
    parameter int SETTLE_WAIT = 160,
    parameter int SEARCH_TRIES = 2
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       track,
    input  logic       lo_n,
    input  logic       hi,
    input  logic       req,
    input  logic [2:0] req_p,
    input  logic [1:0] req_s,
    input  logic [3:0] band_limit,
    input  logic       lock,

    output logic       pd_n,
    output logic [3:0] band,
    output logic [6:0] pc,
    output logic [2:0] p,
    output logic [1:0] s,
    output logic       ld,
    output logic       pre_en,
    output logic [2:0] sel,
    output logic [1:0] wsel,
    output logic       fail,
    output logic       busy,
    output logic       lock_enable,
    output logic       lock_restart,

    output logic       cal_clear,
    output logic [4:0] cal_ratio,
    output logic       cal_count_short,
    output logic       cal_count_long,
    output logic       cal_choose,
    output logic       cal_trim,
    output logic       cal_trim_segment,
    output logic       cal_drift,
    output logic       cal_drop,
    output logic [3:0] cal_band,
    output logic [2:0] cal_tap,
    output logic [1:0] cal_segment,
    output logic       cal_upward,
    input  logic       cal_done,
    input  logic       cal_found,
    input  logic       cal_in_band,
    input  logic       cal_above,
    input  logic [3:0] cal_best_band,
    input  logic [6:0] cal_code,
    input  logic [1:0] cal_code_segment,
    input  logic [2:0] cal_nearest_tap
);

    localparam logic [2:0] MIDDLE_TAP = 3'd2;

    // the table reads an entry a tap at a time, then its window ends: 14 cycles
    localparam int READ_WAIT = 20;

    typedef enum logic [4:0] {
        OFF, START, SEARCH, SEARCH_STEP, SEARCH_COUNT, SEARCH_JUDGE, COUNT_TAP, COUNT_ISSUE,
        COUNT_NEXT, CHOOSE, CHOSEN, PLACE, PLACE_LOAD, RELEASE, ARM, WAIT_LOCK, LOCKED,
        SEGMENT_LOAD, DRIFT_LOAD, HOP, HOP_READ, HOP_TRIM, HOP_LOAD, HOP_CODE, DROP, FAIL, IDLE,
        WAIT, CAL_WAIT, LOAD
    } state_t;

    typedef enum logic [1:0] {NORMAL, RESTORE, FALLBACK} mode_t;

    state_t state, resume;
    mode_t  mode;

    logic [9:0] timer;
    logic [2:0] blank;
    logic [7:0] outside, hold;
    logic [1:0] attempts;
    logic       searched, loading;

    // target and the range of a search
    logic [2:0] target_p, p_next;
    logic [1:0] target_s, s_next;
    logic [3:0] low, high, last_band;

    // trim result and the last state that locked
    logic [6:0] code;
    logic [1:0] code_segment;
    logic [2:0] code_tap;
    logic       have_good;
    logic [2:0] good_p, good_tap;
    logic [1:0] good_s, good_wsel;
    logic [3:0] good_band;
    logic [6:0] good_code;

    assign cal_ratio = {target_p, 2'b00} + {3'b000, target_s};

    function automatic logic legal(input logic [2:0] ratio_p, input logic [1:0] ratio_s);
        legal = (ratio_p >= 3'd3) && (ratio_p <= 3'd6) && ({ratio_p, 2'b00} + {3'b000, ratio_s} <= 5'd24);
    endfunction

    // the end taps lie outside the window's end thresholds
    function automatic logic [2:0] inner_tap(input logic [2:0] tap);
        if (tap == 3'd0) inner_tap = 3'd1;
        else if (tap >= 3'd4) inner_tap = 3'd3;
        else inner_tap = tap;
    endfunction

    // window comparators; the request strobe and pd come from the registers in this domain
    logic [1:0] lo_n_sync, hi_sync;
    logic       pd_sync;
    logic       pending;
    logic [2:0] pending_p;
    logic [1:0] pending_s;
    logic       above_window, below_window, request;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            lo_n_sync <= 2'b11;
            hi_sync <= 2'b00;
            pd_sync <= 1'b1;
        end else begin
            lo_n_sync <= {lo_n_sync[0], lo_n};
            hi_sync <= {hi_sync[0], hi};
            pd_sync <= pd;
        end

    assign above_window = hi_sync[1];
    assign below_window = !lo_n_sync[1];
    assign request = req;

    // p and s change on the falling edge, before ld rises
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            p <= 3'd3;
            s <= 2'd0;
        end else begin
            p <= p_next;
            s <= s_next;
        end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state <= OFF;
            resume <= OFF;
            mode <= NORMAL;
            timer <= '0;
            blank <= '0;
            outside <= '0;
            hold <= '0;
            attempts <= '0;
            searched <= 1'b0;
            loading <= 1'b0;
            target_p <= 3'd3;
            target_s <= 2'd0;
            p_next <= 3'd3;
            s_next <= 2'd0;
            low <= '0;
            high <= '0;
            last_band <= '0;
            code <= 7'd12;
            code_segment <= '0;
            code_tap <= MIDDLE_TAP;
            have_good <= 1'b0;
            good_p <= 3'd3;
            good_s <= 2'd0;
            good_band <= '0;
            good_code <= 7'd12;
            good_tap <= MIDDLE_TAP;
            good_wsel <= '0;
            pending <= 1'b0;
            pending_p <= 3'd3;
            pending_s <= 2'd0;
            pd_n <= 1'b0;
            band <= '0;
            pc <= '0;
            ld <= 1'b0;
            pre_en <= 1'b0;
            sel <= MIDDLE_TAP;
            wsel <= '0;
            fail <= 1'b0;
            busy <= 1'b0;
            lock_enable <= 1'b0;
            lock_restart <= 1'b0;
            cal_clear <= 1'b0;
            cal_count_short <= 1'b0;
            cal_count_long <= 1'b0;
            cal_choose <= 1'b0;
            cal_trim <= 1'b0;
            cal_trim_segment <= 1'b0;
            cal_drift <= 1'b0;
            cal_drop <= 1'b0;
            cal_band <= '0;
            cal_tap <= '0;
            cal_segment <= '0;
            cal_upward <= 1'b0;
        end else if (pd_sync) begin
            // every pending load goes with the power: a load left open would keep ld low at
            // the search's divider load after power-up
            state <= OFF;
            mode <= NORMAL;
            have_good <= 1'b0;
            pending <= 1'b0;
            loading <= 1'b0;
            timer <= '0;
            hold <= '0;
            p_next <= 3'd3;
            s_next <= 2'd0;
            pd_n <= 1'b0;
            band <= '0;
            pc <= '0;
            ld <= 1'b0;
            pre_en <= 1'b0;
            sel <= MIDDLE_TAP;
            wsel <= '0;
            fail <= 1'b0;
            busy <= 1'b0;
            lock_enable <= 1'b0;
            lock_restart <= 1'b0;
            cal_clear <= 1'b1;
            cal_count_short <= 1'b0;
            cal_count_long <= 1'b0;
            cal_choose <= 1'b0;
            cal_trim <= 1'b0;
            cal_trim_segment <= 1'b0;
            cal_drift <= 1'b0;
            cal_drop <= 1'b0;
        end else begin
            lock_restart <= 1'b0;
            cal_clear <= 1'b0;
            cal_count_short <= 1'b0;
            cal_count_long <= 1'b0;
            cal_choose <= 1'b0;
            cal_trim <= 1'b0;
            cal_trim_segment <= 1'b0;
            cal_drift <= 1'b0;
            cal_drop <= 1'b0;

            if (request) begin
                pending <= 1'b1;
                pending_p <= req_p;
                pending_s <= req_s;
            end

            case (state)
                // power up with the loop open on the middle tap
                OFF: begin
                    pd_n <= 1'b1;
                    pre_en <= 1'b1;
                    sel <= MIDDLE_TAP;
                    pc <= '0;
                    busy <= 1'b1;
                    timer <= 10'(POWER_WAIT);
                    resume <= START;
                    state <= WAIT;
                end

                START: begin
                    target_p <= req_p;
                    target_s <= req_s;
                    pending <= 1'b0;
                    attempts <= '0;
                    searched <= 1'b0;
                    if (legal(req_p, req_s)) state <= SEARCH;
                    else state <= FAIL;
                end

                // binary search of the bands at the middle tap, divider at K = 12
                SEARCH: begin
                    lock_enable <= 1'b0;
                    if (attempts == 2'(SEARCH_TRIES)) begin
                        state <= FAIL;
                    end else begin
                        attempts <= attempts + 2'd1;
                        searched <= 1'b1;
                        busy <= 1'b1;
                        pc <= '0;
                        pre_en <= 1'b1;
                        sel <= MIDDLE_TAP;
                        low <= '0;
                        high <= band_limit;
                        p_next <= 3'd3;
                        s_next <= 2'd0;
                        resume <= SEARCH_STEP;
                        state <= LOAD;
                    end
                end

                SEARCH_STEP: begin
                    if (low == high) begin
                        band <= (low == 4'd0) ? 4'd0 : low - 4'd1;
                        last_band <= (low == band_limit) ? low : low + 4'd1;
                        sel <= '0;
                        state <= COUNT_TAP;
                    end else begin
                        band <= 4'((5'(low) + 5'(high)) >> 1);
                        timer <= 10'(PRESET_WAIT);
                        resume <= SEARCH_COUNT;
                        state <= WAIT;
                    end
                end

                SEARCH_COUNT: begin
                    cal_count_short <= 1'b1;
                    cal_band <= band;
                    resume <= SEARCH_JUDGE;
                    state <= CAL_WAIT;
                end

                SEARCH_JUDGE: begin
                    if (cal_above) high <= band;
                    else low <= band + 4'd1;
                    state <= SEARCH_STEP;
                end

                // every tap of the chosen band and its neighbours at the long window
                COUNT_TAP: begin
                    timer <= 10'(PRESET_WAIT);
                    resume <= COUNT_ISSUE;
                    state <= WAIT;
                end

                COUNT_ISSUE: begin
                    cal_count_long <= 1'b1;
                    cal_band <= band;
                    cal_tap <= sel;
                    resume <= COUNT_NEXT;
                    state <= CAL_WAIT;
                end

                COUNT_NEXT: begin
                    if (sel != 3'd4) begin
                        sel <= sel + 3'd1;
                        state <= COUNT_TAP;
                    end else if (band != last_band) begin
                        band <= band + 4'd1;
                        sel <= '0;
                        state <= COUNT_TAP;
                    end else begin
                        state <= CHOOSE;
                    end
                end

                // the band with most room, then its trim
                CHOOSE: begin
                    cal_choose <= 1'b1;
                    resume <= CHOSEN;
                    state <= CAL_WAIT;
                end

                CHOSEN: begin
                    if (!cal_found) begin
                        if (searched) state <= FAIL;
                        else state <= SEARCH;
                    end else begin
                        cal_trim <= 1'b1;
                        cal_band <= cal_best_band;
                        resume <= PLACE;
                        state <= CAL_WAIT;
                    end
                end

                PLACE: begin
                    code <= cal_code;
                    code_segment <= cal_code_segment;
                    code_tap <= inner_tap(cal_nearest_tap);
                    busy <= 1'b1;
                    band <= cal_band;
                    pc <= '0;
                    pre_en <= 1'b1;
                    sel <= inner_tap(cal_nearest_tap);
                    timer <= 10'(PRESET_WAIT);
                    resume <= PLACE_LOAD;
                    state <= WAIT;
                end

                PLACE_LOAD: begin
                    p_next <= target_p;
                    s_next <= target_s;
                    resume <= RELEASE;
                    state <= LOAD;
                end

                RELEASE: begin
                    pre_en <= 1'b0;
                    pc <= code;
                    wsel <= code_segment;
                    state <= ARM;
                end

                // wait for lock, loop closed
                ARM: begin
                    lock_enable <= 1'b0;
                    outside <= '0;
                    hold <= '0;
                    timer <= 10'(LOCK_TIMEOUT);
                    blank <= 3'(BLANK_WAIT);
                    state <= WAIT_LOCK;
                end

                // the window-end flags come before lock, so that a loop parked beyond a window
                // end is never stored as good
                WAIT_LOCK: begin
                    lock_enable <= 1'b1;
                    timer <= timer - 10'd1;
                    if (hold != '0) hold <= hold - 8'd1;
                    if (timer == '0) begin
                        if (mode == RESTORE) state <= FAIL;
                        else state <= DROP;
                    end else if (blank != '0) begin
                        blank <= blank - 3'd1;
                        outside <= '0;
                    end else if (above_window && wsel != 2'd3) begin
                        blank <= 3'(BLANK_WAIT);
                        wsel <= wsel + 2'd1;
                    end else if (below_window && wsel != 2'd0) begin
                        blank <= 3'(BLANK_WAIT);
                        wsel <= wsel - 2'd1;
                    end else if (above_window || below_window) begin
                        // a window end counts only once it holds, so that an overshoot while
                        // settling does not drop a good entry
                        outside <= outside + 8'd1;
                        if (outside == 8'(END_WAIT)) begin
                            if (mode == RESTORE) state <= FAIL;
                            else state <= DROP;
                        end
                    end else begin
                        outside <= '0;
                        if (lock_enable && lock && hold == '0) begin
                            have_good <= 1'b1;
                            good_p <= p_next;
                            good_s <= s_next;
                            good_band <= band;
                            good_code <= pc;
                            good_tap <= code_tap;
                            good_wsel <= wsel;
                            attempts <= '0;
                            mode <= NORMAL;
                            busy <= 1'b0;
                            blank <= 3'(BLANK_WAIT);
                            if (wsel == code_segment) begin
                                state <= LOCKED;
                            end else begin
                                cal_trim_segment <= 1'b1;
                                cal_band <= band;
                                cal_segment <= wsel;
                                resume <= SEGMENT_LOAD;
                                state <= CAL_WAIT;
                            end
                        end
                    end
                end

                // in lock: follow vc1 across the segments, step the band at the ends
                LOCKED: begin
                    if (!lock) begin
                        attempts <= '0;
                        searched <= 1'b0;
                        busy <= 1'b1;
                        state <= DROP;
                    end else if (pending) begin
                        // the held ratio again is taken without a relock, but only in lock
                        // with fail low, so that a retry after a failure still searches
                        if (!fail && pending_p == target_p && pending_s == target_s
                                && band <= band_limit) begin
                            pending <= 1'b0;
                        end else begin
                            busy <= 1'b1;
                            state <= HOP;
                        end
                    end else if (blank != '0) begin
                        blank <= blank - 3'd1;
                    end else if (!track) begin
                        // auto off: band, code and segment stay as they are while lock holds
                    end else if (above_window && wsel != 2'd3) begin
                        wsel <= wsel + 2'd1;
                        cal_trim_segment <= 1'b1;
                        cal_band <= band;
                        cal_segment <= wsel + 2'd1;
                        resume <= SEGMENT_LOAD;
                        state <= CAL_WAIT;
                    end else if (below_window && wsel != 2'd0) begin
                        wsel <= wsel - 2'd1;
                        cal_trim_segment <= 1'b1;
                        cal_band <= band;
                        cal_segment <= wsel - 2'd1;
                        resume <= SEGMENT_LOAD;
                        state <= CAL_WAIT;
                    end else if (above_window) begin
                        blank <= 3'(BLANK_WAIT);
                        if (band != band_limit && band != 4'd15) begin
                            busy <= 1'b1;
                            cal_drift <= 1'b1;
                            cal_band <= band;
                            cal_upward <= 1'b1;
                            resume <= DRIFT_LOAD;
                            state <= CAL_WAIT;
                        end
                    end else if (below_window) begin
                        blank <= 3'(BLANK_WAIT);
                        if (band != 4'd0) begin
                            busy <= 1'b1;
                            cal_drift <= 1'b1;
                            cal_band <= band;
                            cal_upward <= 1'b0;
                            resume <= DRIFT_LOAD;
                            state <= CAL_WAIT;
                        end
                    end
                end

                SEGMENT_LOAD: begin
                    if (cal_found) begin
                        pc <= cal_code;
                        code_segment <= wsel;
                        good_code <= cal_code;
                        good_wsel <= wsel;
                    end
                    blank <= 3'(BLANK_WAIT);
                    state <= LOCKED;
                end

                // the lock detector restarts at the band step and holds lock until it has judged
                // four whole windows after it, which SETTLE_WAIT outlasts. the code comes from
                // the new band's shifted entry; only when the old band has no entry does the
                // code stay, with the window one segment in from the end
                DRIFT_LOAD: begin
                    band <= cal_upward ? band + 4'd1 : band - 4'd1;
                    lock_restart <= 1'b1;
                    if (cal_found) begin
                        code <= cal_code;
                        code_segment <= cal_code_segment;
                        code_tap <= inner_tap(cal_nearest_tap);
                        pc <= cal_code;
                        wsel <= cal_code_segment;
                    end else begin
                        wsel <= cal_upward ? 2'd2 : 2'd1;
                    end
                    timer <= 10'(LOCK_TIMEOUT);
                    blank <= 3'(BLANK_WAIT);
                    outside <= '0;
                    hold <= 8'(SETTLE_WAIT);
                    state <= WAIT_LOCK;
                end

                // a new ratio: inside the band with the loop closed, else from the table
                HOP: begin
                    pending <= 1'b0;
                    mode <= NORMAL;
                    attempts <= '0;
                    searched <= 1'b0;
                    if (legal(pending_p, pending_s)) begin
                        lock_enable <= 1'b0;
                        fail <= 1'b0;
                        target_p <= pending_p;
                        target_s <= pending_s;
                        cal_band <= band;
                        timer <= 10'(READ_WAIT);
                        state <= HOP_READ;
                    end else begin
                        fail <= 1'b1;
                        busy <= 1'b0;
                        if (lock) state <= LOCKED;
                        else state <= IDLE;
                    end
                end

                // in_band comes at once when the table holds the band's entry, else after a read
                HOP_READ: begin
                    timer <= timer - 10'd1;
                    if (cal_in_band || timer == '0) state <= HOP_TRIM;
                end

                // inside the band, ld follows the new p and s at once and the code comes when
                // the trim is done
                HOP_TRIM: begin
                    if (cal_in_band && !pre_en) begin
                        p_next <= target_p;
                        s_next <= target_s;
                        cal_trim <= 1'b1;
                        resume <= HOP_CODE;
                        state <= HOP_LOAD;
                    end else begin
                        state <= CHOOSE;
                    end
                end

                HOP_LOAD: begin
                    ld <= 1'b1;
                    state <= CAL_WAIT;
                end

                HOP_CODE: begin
                    code <= cal_code;
                    code_segment <= cal_code_segment;
                    code_tap <= inner_tap(cal_nearest_tap);
                    pc <= cal_code;
                    wsel <= cal_code_segment;
                    loading <= 1'b1;
                    timer <= 10'(LOAD_WAIT);
                    resume <= ARM;
                    state <= LOAD;
                end

                DROP: begin
                    cal_drop <= 1'b1;
                    cal_band <= band;
                    resume <= SEARCH;
                    state <= CAL_WAIT;
                end

                // restore the last state that locked, else fall back to K = 12
                FAIL: begin
                    fail <= 1'b1;
                    if (mode == NORMAL && have_good) begin
                        mode <= RESTORE;
                        target_p <= good_p;
                        target_s <= good_s;
                        code <= good_code;
                        code_segment <= good_wsel;
                        code_tap <= good_tap;
                        band <= good_band;
                        pc <= '0;
                        pre_en <= 1'b1;
                        sel <= good_tap;
                        timer <= 10'(PRESET_WAIT);
                        resume <= PLACE_LOAD;
                        state <= WAIT;
                    end else if (mode == NORMAL) begin
                        mode <= FALLBACK;
                        target_p <= 3'd3;
                        target_s <= 2'd0;
                        attempts <= '0;
                        searched <= 1'b0;
                        state <= CHOOSE;
                    end else begin
                        if (!have_good) begin
                            pc <= '0;
                            pre_en <= 1'b1;
                            sel <= MIDDLE_TAP;
                        end
                        busy <= 1'b0;
                        state <= IDLE;
                    end
                end

                IDLE: begin
                    lock_enable <= 1'b0;
                    if (pending) begin
                        busy <= 1'b1;
                        state <= HOP;
                    end
                end

                WAIT: begin
                    timer <= timer - 10'd1;
                    if (timer == '0) state <= resume;
                end

                CAL_WAIT: begin
                    if (cal_done) state <= resume;
                end

                // ld after the falling edge that moved p and s, held while the counters take it
                LOAD: begin
                    if (!loading) begin
                        loading <= 1'b1;
                        ld <= 1'b1;
                        timer <= 10'(LOAD_WAIT);
                    end else begin
                        timer <= timer - 10'd1;
                        if (timer == '0) begin
                            loading <= 1'b0;
                            ld <= 1'b0;
                            state <= resume;
                        end
                    end
                end

                default: state <= OFF;
            endcase
        end

endmodule
