`timescale 1ps/1ps

module zaptile_cal #(
    parameter int BITS = 13,
    parameter int SHORT_WINDOW = 64,
    parameter int LONG_WINDOW = 512,
    // 16 (G / ln 2)^2 2^14 with G = 12.67, the trim constant for a 9 MHz crossover
    parameter longint TRIM_LIMIT = 64'd87587520
) (
    input  logic            ref_clk,
    input  logic            rst_n,
    input  logic            clear,
    input  logic [BITS-1:0] count,
    input  logic [4:0]      ratio,
    input  logic [3:0]      band_limit,
    input  logic            count_short,
    input  logic            count_long,
    input  logic            choose,
    input  logic            trim,
    input  logic            trim_segment,
    input  logic            drift,
    input  logic            drop,
    input  logic [3:0]      band,
    input  logic [2:0]      tap,
    input  logic [1:0]      segment,
    input  logic            upward,
    output logic            done,
    output logic            found,
    output logic            in_band,
    output logic            above,
    output logic [3:0]      best_band,
    output logic [6:0]      code,
    output logic [1:0]      code_segment,
    output logic [2:0]      nearest_tap
);

    localparam int FRACTION = 10;
    localparam int WIDTH = 14;
    localparam int SHORT_SHIFT = $clog2(LONG_WINDOW / SHORT_WINDOW);
    localparam int ROOM = 30;

    // an entry holds log2 of a long count above 8 octaves (a count of 256), in units of
    // 2^-10 as the arithmetic below. With 9 fraction bits a code outside its band moved by up
    // to 16, so the entry keeps all ten
    localparam int STORED = 13;
    localparam int BASE = 8 << FRACTION;

    typedef enum logic [4:0] {
        IDLE, COUNT, STORE, SCAN, JUDGE, LOAD, ENDS, PREPARE, CURVE, DECIDE, SCALE, SEARCH,
        FINISH, OFFSET, SPACING, SHIFT, SHIFT_OLD
    } state_t;

    state_t state, after;

    // target: 1024 log2(512 K / 12), the long count that K gives at K = 12
    logic signed [15:0] target, goal;

    always_comb
        case (ratio)
            5'd13: target = 16'sd9334;   5'd14: target = 16'sd9444;
            5'd15: target = 16'sd9546;   5'd16: target = 16'sd9641;
            5'd17: target = 16'sd9731;   5'd18: target = 16'sd9815;
            5'd19: target = 16'sd9895;   5'd20: target = 16'sd9971;
            5'd21: target = 16'sd10043;  5'd22: target = 16'sd10111;
            5'd23: target = 16'sd10177;  5'd24: target = 16'sd10240;
            5'd25: target = 16'sd10300;  5'd26: target = 16'sd10358;
            5'd27: target = 16'sd10414;  5'd28: target = 16'sd10468;
            5'd29: target = 16'sd10520;  5'd30: target = 16'sd10570;
            5'd31: target = 16'sd10618;  default: target = 16'sd9216;
        endcase

    assign goal = target - 16'(BASE);

    // band table: every band's five taps circulate, so that ring[b][4] holds tap `phase` of
    // band b. A tap is written as it passes, which replaces a write-enable multiplexer on
    // every bit by one on each band. Taps are held inverted in ring[b][1] and ring[b][3]
    // because the kit's flip-flops have only an inverted output
    logic [STORED-1:0] ring [16][5];
    logic [2:0]        phase;
    logic [15:0]       complete, stale;

    // one write port
    logic              write;
    logic [3:0]        write_band;
    logic [STORED-1:0] write_value;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) phase <= '0;
        else phase <= (phase == 3'd4) ? 3'd0 : phase + 3'd1;

    // the table has no reset: the reset clears `complete`, the read port gives zeros for a band
    // whose bit is clear, and the bit is set again only when all five taps have been written,
    // by the store of tap 4 after taps 0 to 3 (the sequencer counts them in turn from tap 0) or
    // by a drift step's copy of a whole entry. A flip-flop with reset is the kit's set-and-reset
    // cell with a tie cell of its own; without them the flow's detailed route took 15% less CPU
    always_ff @(posedge ref_clk)
        for (int b = 0; b < 16; b++) begin
            for (int i = 1; i < 5; i++) ring[b][i] <= ~ring[b][i - 1];
            ring[b][0] <= (write && write_band == 4'(b)) ? write_value : ring[b][4];
        end

    // one registered read port, at the band in `entry`; a read on the edge that writes its band
    // returns the tap's old value, so it is marked invalid. A band whose entry is not complete
    // reads as zeros, as the whole table did after a reset, so that the copy and the ends
    // computed from it stay known
    logic [3:0]        entry;
    logic [STORED-1:0] read_value;
    logic [3:0]        read_band;
    logic [2:0]        read_tap;
    logic              read_valid;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            read_value <= '0;
            read_band <= '0;
            read_tap <= '0;
            read_valid <= 1'b0;
        end else begin
            read_value <= complete[entry] ? ring[entry][4] : '0;
            read_band <= entry;
            read_tap <= phase;
            read_valid <= !(write && write_band == entry);
        end

    // counting
    logic [BITS-1:0]  start, edges;
    logic [8:0]       timer;
    logic             long_count;
    logic [3:0]       count_band, store_band;
    logic [2:0]       count_tap, store_tap;
    logic             storing;
    logic [WIDTH-1:0] edges_log;

    zaptile_log2 #(.BITS(BITS), .FRACTION(FRACTION), .WIDTH(WIDTH)) edges_log2 (
        .value(edges),
        .result(edges_log)
    );

    // the entry as read, and its window ends
    logic [STORED-1:0]  held [5];
    logic signed [15:0] y [5];
    logic [3:0]         held_band;
    logic [2:0]         loaded;
    logic               cached, measured, with_ends, background;
    logic signed [15:0] low_end, high_end;

    always_comb
        for (int i = 0; i < 5; i++) y[i] = $signed({3'b000, held[i]});

    logic               usable, brackets;
    logic signed [15:0] low_room, high_room, room, best_room;

    assign usable = complete[entry] && !stale[entry] && (entry <= band_limit);
    assign low_room = goal - low_end;
    assign high_room = high_end - goal;
    assign room = (low_room < high_room) ? low_room : high_room;
    assign brackets = usable && !low_room[15] && !high_room[15];

    // a hop asks at once: the entry of the band that the table read last is kept
    assign in_band = (state == IDLE) && cached && measured && (held_band == band) && complete[band]
                     && !stale[band] && (band <= band_limit) && !low_room[15] && !high_room[15];

    // the window ends take 21 y0 + 14 y1 - 3 y2 from the three taps around tap 1, then
    // 21 y4 + 14 y3 - 3 y2 from those around tap 3
    logic [2:0] steps;
    logic       upper_end;
    logic [1:0] term;

    assign upper_end = (steps >= 3'd3);
    assign term = 2'(upper_end ? steps - 3'd3 : steps);

    // segment of the target and the tap nearest to it
    logic [1:0]         target_segment, chosen_segment, chord_segment;
    logic [2:0]         target_tap, centre;
    logic signed [15:0] lower, upper, under, middle, over;
    logic               by_segment;

    assign target_segment = 2'(y[1] <= goal) + 2'(y[2] <= goal) + 2'(y[3] <= goal);
    assign chord_segment = by_segment ? chosen_segment : target_segment;
    assign lower = y[3'(chord_segment)];
    assign upper = y[3'(chord_segment) + 3'd1];
    assign target_tap = (goal - lower <= upper - goal) ? 3'(target_segment)
                                                       : 3'(target_segment) + 3'd1;

    always_comb
        if (state == ENDS)
            centre = upper_end ? 3'd3 : 3'd1;
        else if (by_segment)
            centre = (chosen_segment == 2'd0) ? 3'd1
                   : (chosen_segment == 2'd3) ? 3'd3 : 3'(chosen_segment) + 3'd1;
        else
            centre = (target_tap == 3'd0) ? 3'd1 : (target_tap == 3'd4) ? 3'd3 : target_tap;

    assign under = y[centre - 3'd1];
    assign middle = y[centre];
    assign over = y[centre + 3'd1];

    // slope from ln c quadratic in the tap index through three taps
    function automatic logic signed [12:0] clip(input logic signed [17:0] value);
        if (value[17:12] == {6{value[17]}}) clip = value[12:0];
        else clip = value[17] ? -13'sd4096 : 13'sd4095;
    endfunction

    logic signed [12:0] twice_a, twice_b, distance, twice_slope, chord;
    logic signed [13:0] twice_chord, square_source;
    logic               use_chord;

    assign twice_a = clip(18'(over) - 18'(under));
    assign twice_b = clip(18'(over) - 18'(middle) * 2 + 18'(under));
    assign distance = clip(18'(goal) - 18'(middle));
    assign twice_slope = clip((chosen_segment == 2'd3) ? 18'(twice_a) + 18'(twice_b)
                                                       : 18'(twice_a) - 18'(twice_b));
    assign chord = clip(18'(upper) - 18'(lower));
    assign twice_chord = 14'(chord) <<< 1;

    // the curve gives no slope at the target: the chord of its segment
    assign use_chord = (state == DECIDE) || (by_segment && twice_slope <= 0);
    assign square_source = use_chord ? twice_chord : by_segment ? 14'(twice_slope) : 14'(twice_a);

    // one shift-add multiplier serves the window ends and the slope squared
    logic signed [13:0] factor_a, factor_b;

    always_comb
        if (state == CURVE) begin
            factor_a = 14'(twice_b);
            factor_b = 14'(distance);
        end else if (state != ENDS) begin
            factor_a = square_source;
            factor_b = square_source;
        end else if (term == 2'd0) begin
            factor_a = 14'(upper_end ? over : under);
            factor_b = 14'sd21;
        end else if (term == 2'd1) begin
            factor_a = 14'(middle);
            factor_b = 14'sd14;
        end else begin
            factor_a = 14'(upper_end ? under : over);
            factor_b = -14'sd3;
        end

    // a product takes one cycle to load and a cycle for each bit of factor_b up to its sign,
    // added into total as it goes
    logic signed [ROOM-1:0] multiplicand, partial;
    logic signed [13:0]     multiplier;
    logic                   multiplying, last_bit;

    assign last_bit = (multiplier == 14'sd0) || (multiplier == 14'sd1) || (multiplier == -14'sd1);
    assign partial = (multiplier == -14'sd1) ? -multiplicand
                   : multiplier[0] ? multiplicand : '0;

    // the code is the largest c with (2c - 1)^2 S <= TRIM_LIMIT, S the slope squared in 2^-14,
    // found bit by bit from the top. Setting bit k adds 4 (2c - 1) S 2^k + 4^(k+1) S to the
    // square, so the search keeps the room left under the limit (total) and the two terms
    // (slope_term, operand), halving and quartering them at each bit, and needs no multiplier
    logic signed [ROOM-1:0] total, slope_term, trial;
    logic [32:0]            operand;
    logic [ROOM-3:0]        near_operand;
    logic [17:0]            slope_squared;
    logic                   flat;
    logic [6:0]             result;

    // total and slope_term stay within 2^28 and the limit is under 2^27, so an operand
    // of 2^28 or more can only fail its bit: it is clamped below 2^28 and the room needs
    // 30 bits, not the 37 of the whole operand
    assign near_operand = (operand[32:ROOM-2] != '0) ? '1 : operand[ROOM-3:0];
    assign trial = total - slope_term - $signed({2'd0, near_operand});

    // one adder for the products' sums and the room under the limit
    logic signed [ROOM-1:0] augend, addend, sum;

    always_comb begin
        augend = total;
        addend = partial;
        if (state == SCALE) begin
            augend = ROOM'(TRIM_LIMIT);
            addend = -ROOM'(slope_squared);
        end
    end

    assign sum = augend + addend;
    assign slope_squared = total[ROOM-1] ? '0 : (total[ROOM-2:24] != '0) ? '1 : total[23:6];

    // drift: offset the old band showed at the window end it reached
    logic signed [15:0] offset, own_offset, end_offset, spacing, span;
    logic [3:0]         home, neighbour, other;
    logic               copy, has_other, drift_step;

    assign neighbour = upward ? home + 4'd1 : home - 4'd1;
    assign other = upward ? home - 4'd1 : home + 4'd1;
    assign has_other = upward ? (home != 4'd0) : (home != 4'd15);
    assign end_offset = upward ? goal - high_end : goal - low_end;
    assign spacing = upward ? end_offset - own_offset : own_offset - end_offset;

    // a long count when its tap comes round, or every tap of an entry moved by a drift step as
    // it passes. The count is done at once, as before the table circulated, and waits at most
    // four cycles for its tap; a read of its band meanwhile waits too
    logic               shifting, store_now;
    logic signed [15:0] write_input;

    assign shifting = (state == SHIFT) || (state == SHIFT_OLD);
    assign store_now = storing && (phase == store_tap);
    assign write = store_now || shifting;
    assign write_band = shifting ? count_band : store_band;
    assign write_input = shifting ? y[phase] + ((state == SHIFT_OLD) ? own_offset : offset)
                                  : $signed({2'b00, edges_log}) - 16'(BASE);
    assign write_value = write_input[15] ? '0 : (write_input[14:13] != '0) ? '1 : write_input[12:0];

    logic command;

    assign command = count_short || count_long || choose || trim || trim_segment || drift || drop;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            after <= IDLE;
            complete <= '0;
            stale <= '0;
            done <= 1'b0;
            found <= 1'b0;
            above <= 1'b0;
            best_band <= '0;
            code <= 7'd12;
            code_segment <= '0;
            nearest_tap <= 3'd2;
            entry <= '0;
            start <= '0;
            edges <= '0;
            timer <= '0;
            long_count <= 1'b0;
            count_band <= '0;
            count_tap <= '0;
            store_band <= '0;
            store_tap <= '0;
            storing <= 1'b0;
            for (int i = 0; i < 5; i++) held[i] <= '0;
            held_band <= '0;
            loaded <= '0;
            cached <= 1'b0;
            measured <= 1'b0;
            with_ends <= 1'b0;
            background <= 1'b0;
            low_end <= '0;
            high_end <= '0;
            best_room <= '0;
            by_segment <= 1'b0;
            chosen_segment <= '0;
            total <= '0;
            multiplicand <= '0;
            multiplier <= '0;
            multiplying <= 1'b0;
            slope_term <= '0;
            operand <= '0;
            steps <= '0;
            flat <= 1'b0;
            result <= '0;
            drift_step <= 1'b0;
            home <= '0;
            offset <= '0;
            own_offset <= '0;
            span <= '0;
            copy <= 1'b0;
        end else if (clear) begin
            state <= IDLE;
            complete <= '0;
            stale <= '0;
            cached <= 1'b0;
            measured <= 1'b0;
            background <= 1'b0;
            done <= 1'b0;
            multiplying <= 1'b0;
        end else begin
            done <= 1'b0;
            if (state != LOAD) loaded <= '0;
            if (store_now) storing <= 1'b0;
            if (write && write_band == held_band) begin
                cached <= 1'b0;
                measured <= 1'b0;
            end

            // a command also cuts short the read that keeps the entry of the current band
            if (command && (state == IDLE || background)) begin
                background <= 1'b0;
                multiplying <= 1'b0;
                entry <= band;
                by_segment <= trim_segment;
                chosen_segment <= segment;
                drift_step <= 1'b0;
                start <= count;
                long_count <= count_long;
                count_band <= band;
                count_tap <= tap;
                timer <= count_long ? 9'(LONG_WINDOW - 1) : 9'(SHORT_WINDOW - 1);
                if (count_short || count_long) begin
                    state <= COUNT;
                end else if (choose) begin
                    entry <= '0;
                    found <= 1'b0;
                    best_room <= '0;
                    state <= SCAN;
                end else if (trim || trim_segment) begin
                    with_ends <= trim;
                    after <= PREPARE;
                    state <= LOAD;
                end else if (drift) begin
                    drift_step <= 1'b1;
                    home <= band;
                    with_ends <= 1'b1;
                    after <= OFFSET;
                    state <= LOAD;
                end else begin
                    // an entry that failed means the table has aged: the search that
                    // follows chooses only from the bands it counts afresh
                    complete[band] <= 1'b0;
                    stale <= '1;
                    done <= 1'b1;
                    state <= IDLE;
                end
            end else begin
                case (state)
                    IDLE: begin
                        if (!(cached && measured && held_band == band)) begin
                            background <= 1'b1;
                            entry <= band;
                            with_ends <= 1'b1;
                            after <= IDLE;
                            state <= LOAD;
                        end
                    end

                    COUNT: begin
                        timer <= timer - 9'd1;
                        if (timer == '0) begin
                            edges <= count - start;
                            state <= STORE;
                        end
                    end

                    // taps are counted 0 to 4 in turn, so the last one completes the entry
                    STORE: begin
                        if (!long_count) begin
                            above <= $signed({2'b00, edges_log} + 16'(SHORT_SHIFT << FRACTION)) >= target;
                        end else begin
                            storing <= 1'b1;
                            store_band <= count_band;
                            store_tap <= count_tap;
                            if (count_tap == 3'd4) complete[count_band] <= 1'b1;
                            stale[count_band] <= 1'b0;
                            if (count_band == held_band) begin
                                cached <= 1'b0;
                                measured <= 1'b0;
                            end
                        end
                        done <= 1'b1;
                        state <= IDLE;
                    end

                    // every band in reach, read and judged in turn
                    SCAN: begin
                        if (usable) begin
                            with_ends <= 1'b1;
                            after <= JUDGE;
                            state <= LOAD;
                        end else if (entry == band_limit || entry == 4'd15) begin
                            done <= 1'b1;
                            state <= IDLE;
                        end else begin
                            entry <= entry + 4'd1;
                        end
                    end

                    JUDGE: begin
                        if (brackets && (!found || room > best_room)) begin
                            found <= 1'b1;
                            best_band <= entry;
                            best_room <= room;
                        end
                        if (entry == band_limit || entry == 4'd15) begin
                            done <= 1'b1;
                            state <= IDLE;
                        end else begin
                            entry <= entry + 4'd1;
                            state <= SCAN;
                        end
                    end

                    // five taps in the order they pass the read port, then the ends if asked
                    LOAD: begin
                        steps <= '0;
                        total <= '0;
                        if (storing && store_band == entry) begin
                            loaded <= '0;
                        end else if (cached && held_band == entry && loaded == '0) begin
                            if (with_ends && !measured) begin
                                state <= ENDS;
                            end else begin
                                background <= 1'b0;
                                state <= after;
                            end
                        end else if (read_valid && read_band == entry) begin
                            cached <= 1'b0;
                            measured <= 1'b0;
                            held[read_tap] <= read_value;
                            loaded <= loaded + 3'd1;
                            if (loaded == 3'd4) begin
                                cached <= 1'b1;
                                held_band <= entry;
                                if (with_ends) begin
                                    state <= ENDS;
                                end else begin
                                    background <= 1'b0;
                                    state <= after;
                                end
                            end
                        end
                    end

                    // the ends from the quadratic through the three end taps, as the trim does:
                    // on a concave law the chord of the end segment under-reads the reach at
                    // 0.72 vdd
                    ENDS: begin
                        if (!multiplying) begin
                            multiplicand <= ROOM'(factor_a);
                            multiplier <= factor_b;
                            multiplying <= 1'b1;
                        end else begin
                            total <= sum;
                            multiplicand <= multiplicand <<< 1;
                            multiplier <= multiplier >>> 1;
                            if (last_bit) begin
                                multiplying <= 1'b0;
                                steps <= steps + 3'd1;
                                if (steps == 3'd2) begin
                                    low_end <= 16'(sum >>> 5);
                                    total <= '0;
                                end
                                if (steps == 3'd5) begin
                                    high_end <= 16'(sum >>> 5);
                                    measured <= 1'b1;
                                    background <= 1'b0;
                                    steps <= '0;
                                    state <= after;
                                end
                            end
                        end
                    end

                    PREPARE: begin
                        if (!multiplying) begin
                            multiplicand <= ROOM'(factor_a);
                            multiplier <= factor_b;
                            multiplying <= 1'b1;
                            total <= '0;
                        end else begin
                            total <= sum;
                            multiplicand <= multiplicand <<< 1;
                            multiplier <= multiplier >>> 1;
                        end
                        if (multiplying && last_bit) begin
                        multiplying <= 1'b0;
                        if (by_segment) begin
                            found <= complete[entry];
                            code_segment <= chosen_segment;
                        end else begin
                            if (!drift_step) found <= brackets;
                            code_segment <= target_segment;
                            nearest_tap <= target_tap;
                        end
                        flat <= use_chord && (chord <= 0);
                        if (by_segment) state <= SCALE;
                        else state <= CURVE;
                        end
                    end

                    // the curvature term 8 b d
                    CURVE: begin
                        if (!multiplying) begin
                            multiplicand <= ROOM'(factor_a) <<< 3;
                            multiplier <= factor_b;
                            multiplying <= 1'b1;
                        end else begin
                            total <= sum;
                            multiplicand <= multiplicand <<< 1;
                            multiplier <= multiplier >>> 1;
                            if (last_bit) begin
                                multiplying <= 1'b0;
                                state <= DECIDE;
                            end
                        end
                    end

                    DECIDE: begin
                        if (!multiplying) begin
                            if (total <= 0) begin
                                flat <= (chord <= 0);
                                multiplicand <= ROOM'(factor_a);
                                multiplier <= factor_b;
                                multiplying <= 1'b1;
                                total <= '0;
                            end else begin
                                state <= SCALE;
                            end
                        end else begin
                            total <= sum;
                            multiplicand <= multiplicand <<< 1;
                            multiplier <= multiplier >>> 1;
                            if (last_bit) begin
                                multiplying <= 1'b0;
                                state <= SCALE;
                            end
                        end
                    end

                    // c = 0 gives (2c - 1)^2 S = S
                    SCALE: begin
                        total <= sum;
                        slope_term <= -(ROOM'(slope_squared) <<< 8);
                        operand <= 33'(slope_squared) << 14;
                        result <= '0;
                        steps <= 3'd6;
                        state <= SEARCH;
                    end

                    SEARCH: begin
                        if (!trial[ROOM-1]) total <= trial;
                        slope_term <= (slope_term >>> 1)
                                      + $signed({2'd0, trial[ROOM-1] ? '0 : near_operand});
                        operand <= operand >> 2;
                        result <= {result[5:0], !trial[ROOM-1]};
                        steps <= steps - 3'd1;
                        if (steps == '0) state <= FINISH;
                    end

                    FINISH: begin
                        code <= flat ? 7'd127 : (result < 7'd12) ? 7'd12 : result;
                        done <= 1'b1;
                        state <= IDLE;
                    end

                    // a new band without counts gets a stale copy of the old band's entry, moved
                    // by the offset to the far neighbour's end, which adds one band's spacing. It
                    // never chooses a band
                    OFFSET: begin
                        if (storing) begin
                            state <= OFFSET;
                        end else if (!complete[home]) begin
                            found <= 1'b0;
                            done <= 1'b1;
                            state <= IDLE;
                        end else begin
                            offset <= end_offset;
                            own_offset <= end_offset;
                            span <= high_end - low_end;
                            copy <= !complete[neighbour];
                            count_band <= home;
                            if (!complete[neighbour] && has_other) begin
                                entry <= other;
                                with_ends <= 1'b1;
                                after <= SPACING;
                                state <= LOAD;
                            end else begin
                                state <= SHIFT_OLD;
                            end
                        end
                    end

                    // overlapping bands lie less than a band's span apart, so a far neighbour that
                    // is farther lies beyond a gap and gives no spacing
                    SPACING: begin
                        if (complete[entry] && spacing > 0 && spacing < span)
                            offset <= end_offset;
                        entry <= home;
                        with_ends <= 1'b0;
                        after <= SHIFT_OLD;
                        state <= LOAD;
                    end

                    // the old band's entry by its own offset, so that the pair stays a band apart
                    // for the spacing of a later step, then the new band's, which the trim reads
                    // as it is written
                    SHIFT_OLD: begin
                        steps <= steps + 3'd1;
                        if (steps == 3'd4) begin
                            steps <= '0;
                            count_band <= neighbour;
                            if (copy) begin
                                state <= SHIFT;
                            end else begin
                                entry <= neighbour;
                                with_ends <= 1'b0;
                                after <= SHIFT;
                                state <= LOAD;
                            end
                        end
                    end

                    SHIFT: begin
                        held[phase] <= write_value;
                        steps <= steps + 3'd1;
                        if (steps == 3'd4) begin
                            if (copy) complete[neighbour] <= 1'b1;
                            stale <= copy ? '1 : ~(16'd1 << neighbour);
                            held_band <= neighbour;
                            cached <= 1'b1;
                            measured <= 1'b0;
                            found <= 1'b1;
                            entry <= neighbour;
                            state <= PREPARE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end

endmodule
