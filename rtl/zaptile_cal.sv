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

    typedef enum logic [3:0] {
        IDLE, COUNT, STORE, SCAN, PREPARE, CHORD, SEARCH, FINISH, OFFSET, SPACING, SHIFT,
        SHIFT_OLD
    } state_t;

    state_t state;

    // band table: log2 of the long count at every tap
    logic [WIDTH-1:0] table_log [16][5];
    logic [4:0]       written [16];
    logic [15:0]      stale;

    // target: 1024 log2(512 K / 12), the long count that K gives at K = 12
    logic signed [15:0] target;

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

    // counting
    logic [BITS-1:0] start, edges;
    logic [8:0]      timer;
    logic            long_count;
    logic [3:0]      count_band;
    logic [2:0]      count_tap;
    logic [WIDTH-1:0] edges_log;

    zaptile_log2 #(.BITS(BITS), .FRACTION(FRACTION), .WIDTH(WIDTH)) edges_log2 (
        .value(edges),
        .result(edges_log)
    );

    // entry read port
    logic [3:0]         entry;
    logic signed [15:0] y [5];
    logic               complete, usable;

    always_comb
        for (int i = 0; i < 5; i++)
            y[i] = $signed({2'b00, table_log[entry][i]});

    assign complete = &written[entry];
    assign usable = complete && !stale[entry] && (entry <= band_limit);

    // bracket between 0.44 and 0.72 vdd, a quarter segment inside the end taps
    logic signed [20:0] low_sum, high_sum;
    logic signed [17:0] low_end, high_end, low_room, high_room, room, best_room;
    logic               brackets;

    // read the ends from the quadratic through the three end taps, as the trim does: on a
    // concave law the chord of the end segment under-reads the reach at 0.72 vdd
    assign low_sum = 21'(y[0]) * 21'sd21 + 21'(y[1]) * 21'sd14 - 21'(y[2]) * 21'sd3;
    assign high_sum = 21'(y[4]) * 21'sd21 + 21'(y[3]) * 21'sd14 - 21'(y[2]) * 21'sd3;
    assign low_end = 18'(low_sum >>> 5);
    assign high_end = 18'(high_sum >>> 5);
    assign low_room = 18'(target) - low_end;
    assign high_room = high_end - 18'(target);
    assign room = (low_room < high_room) ? low_room : high_room;
    assign brackets = usable && (low_room >= 0) && (high_room >= 0);
    assign in_band = brackets && (state == IDLE);

    // segment of the target and the tap nearest to it
    logic [1:0]         target_segment;
    logic [2:0]         target_tap, centre;
    logic signed [15:0] lower, upper;
    logic               by_segment;
    logic [1:0]         chosen_segment;

    assign target_segment = 2'(y[1] <= target) + 2'(y[2] <= target) + 2'(y[3] <= target);
    assign lower = y[3'(target_segment)];
    assign upper = y[3'(target_segment) + 3'd1];
    assign target_tap = (target - lower <= upper - target) ? 3'(target_segment)
                                                           : 3'(target_segment) + 3'd1;

    always_comb
        if (by_segment)
            centre = (chosen_segment == 2'd0) ? 3'd1
                   : (chosen_segment == 2'd3) ? 3'd3 : 3'(chosen_segment) + 3'd1;
        else
            centre = (target_tap == 3'd0) ? 3'd1 : (target_tap == 3'd4) ? 3'd3 : target_tap;

    // slope from ln c quadratic in the tap index through three taps
    function automatic logic signed [12:0] clip(input logic signed [17:0] value);
        if (value > 18'sd4095) clip = 13'sd4095;
        else if (value < -18'sd4096) clip = -13'sd4096;
        else clip = 13'(value);
    endfunction

    logic signed [12:0] twice_a, twice_b, distance, twice_slope, chord;
    logic signed [13:0] square_in;
    logic signed [27:0] square;
    logic signed [25:0] curvature_term;
    logic signed [29:0] at_target, squared;
    logic [1:0]         chord_segment;
    logic               curve_usable;

    assign twice_a = clip(18'(y[centre + 3'd1]) - 18'(y[centre - 3'd1]));
    assign twice_b = clip(18'(y[centre + 3'd1]) - 18'(y[centre]) * 2 + 18'(y[centre - 3'd1]));
    assign distance = clip(18'(target) - 18'(y[centre]));
    assign twice_slope = clip((chosen_segment == 2'd3) ? 18'(twice_a) + 18'(twice_b)
                                                       : 18'(twice_a) - 18'(twice_b));

    assign chord_segment = by_segment ? chosen_segment : target_segment;
    assign chord = clip(18'(y[3'(chord_segment) + 3'd1]) - 18'(y[3'(chord_segment)]));

    // one squarer: the curve's slope first, the chord when the curve gives none
    assign square_in = (state == CHORD) ? 14'(chord) <<< 1
                     : by_segment ? 14'(twice_slope) : 14'(twice_a);
    assign square = square_in * square_in;
    assign curvature_term = twice_b * distance;
    assign at_target = 30'(square) + (30'(curvature_term) <<< 3);
    assign curve_usable = by_segment ? (twice_slope > 0) : (at_target > 0);
    assign squared = (state == PREPARE && !by_segment) ? at_target : 30'(square);

    // code = round(2 G' / sqrt(squared)), found bit by bit from the top; squared is kept
    // in units of 2^-14
    logic [17:0] slope_squared;
    logic [6:0]  result, trial;
    logic [2:0]  bit_index;
    logic        flat, drift_step;
    logic [7:0]  odd;
    logic [15:0] odd_squared;
    logic [33:0] product;

    assign trial = result | (7'd1 << bit_index);
    assign odd = {trial, 1'b1} - 8'd2;
    assign odd_squared = odd * odd;
    assign product = odd_squared * slope_squared;

    // drift: offset the old band showed at the window end it reached
    logic signed [17:0] offset, own_offset, end_offset, spacing, span;
    logic [3:0]         neighbour, other;
    logic               copy, has_other;

    assign neighbour = upward ? entry + 4'd1 : entry - 4'd1;
    assign other = upward ? entry - 4'd1 : entry + 4'd1;
    assign has_other = upward ? (entry != 4'd0) : (entry != 4'd15);
    assign end_offset = upward ? 18'(target) - high_end : 18'(target) - low_end;
    assign spacing = upward ? end_offset - own_offset : own_offset - end_offset;

    // one write port: a long count, or a tap of the entry shifted by a drift step
    logic             write;
    logic [3:0]       write_band;
    logic [WIDTH-1:0] write_value;

    assign write = (state == STORE && long_count) || (state == SHIFT) || (state == SHIFT_OLD);
    assign write_band = count_band;
    assign write_value = (state == STORE) ? edges_log : shifted(18'(y[count_tap]) + offset);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            for (int b = 0; b < 16; b++)
                for (int i = 0; i < 5; i++) table_log[b][i] <= '0;
        end else if (write) begin
            table_log[write_band][count_tap] <= write_value;
        end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            for (int b = 0; b < 16; b++) written[b] <= '0;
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
            best_room <= '0;
            by_segment <= 1'b0;
            chosen_segment <= '0;
            slope_squared <= '0;
            result <= '0;
            bit_index <= '0;
            flat <= 1'b0;
            drift_step <= 1'b0;
            offset <= '0;
            own_offset <= '0;
            span <= '0;
            copy <= 1'b0;
        end else if (clear) begin
            state <= IDLE;
            for (int b = 0; b < 16; b++) written[b] <= '0;
            stale <= '0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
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
                        state <= PREPARE;
                    end else if (drift) begin
                        drift_step <= 1'b1;
                        state <= OFFSET;
                    end else if (drop) begin
                        // an entry that failed means the table has aged: the search that
                        // follows chooses only from the bands it counts afresh
                        written[band] <= '0;
                        stale <= '1;
                        done <= 1'b1;
                    end
                end

                COUNT: begin
                    timer <= timer - 9'd1;
                    if (timer == '0) begin
                        edges <= count - start;
                        state <= STORE;
                    end
                end

                STORE: begin
                    if (long_count) begin
                        written[count_band][count_tap] <= 1'b1;
                        stale[count_band] <= 1'b0;
                    end else begin
                        above <= $signed({2'b00, edges_log} + 16'(SHORT_SHIFT << FRACTION)) >= target;
                    end
                    done <= 1'b1;
                    state <= IDLE;
                end

                SCAN: begin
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
                    end
                end

                PREPARE: begin
                    if (by_segment) begin
                        found <= complete;
                        code_segment <= chosen_segment;
                    end else begin
                        if (!drift_step) found <= brackets;
                        code_segment <= target_segment;
                        nearest_tap <= target_tap;
                    end
                    flat <= 1'b0;
                    slope_squared <= scaled(squared);
                    result <= '0;
                    bit_index <= 3'd6;
                    if (curve_usable) state <= SEARCH;
                    else state <= CHORD;
                end

                CHORD: begin
                    flat <= (chord <= 0);
                    slope_squared <= scaled(squared);
                    state <= SEARCH;
                end

                SEARCH: begin
                    if (product <= 34'(TRIM_LIMIT)) result <= trial;
                    bit_index <= bit_index - 3'd1;
                    if (bit_index == '0) state <= FINISH;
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
                    if (!complete) begin
                        found <= 1'b0;
                        done <= 1'b1;
                        state <= IDLE;
                    end else begin
                        offset <= end_offset;
                        own_offset <= end_offset;
                        span <= high_end - low_end;
                        count_band <= neighbour;
                        copy <= !(&written[neighbour]);
                        count_tap <= '0;
                        if (&written[neighbour]) begin
                            entry <= neighbour;
                            state <= SHIFT;
                        end else if (has_other) begin
                            entry <= other;
                            state <= SPACING;
                        end else begin
                            state <= SHIFT;
                        end
                    end
                end

                // overlapping bands lie less than a band's span apart, so a far neighbour that
                // is farther lies beyond a gap and gives no spacing
                SPACING: begin
                    if (complete && spacing > 0 && spacing < span)
                        offset <= end_offset;
                    entry <= upward ? entry + 4'd1 : entry - 4'd1;
                    state <= SHIFT;
                end

                // the new band's entry, then the old band's by its own offset, so that the
                // pair stays a band apart for the spacing of a later step
                SHIFT: begin
                    count_tap <= count_tap + 3'd1;
                    if (count_tap == 3'd4) begin
                        if (copy) written[count_band] <= '1;
                        entry <= upward ? count_band - 4'd1 : count_band + 4'd1;
                        count_band <= upward ? count_band - 4'd1 : count_band + 4'd1;
                        offset <= own_offset;
                        count_tap <= '0;
                        state <= SHIFT_OLD;
                    end
                end

                SHIFT_OLD: begin
                    count_tap <= count_tap + 3'd1;
                    if (count_tap == 3'd4) begin
                        stale <= copy ? '1 : ~(16'd1 << neighbour);
                        found <= 1'b1;
                        entry <= neighbour;
                        state <= PREPARE;
                    end
                end

                default: state <= IDLE;
            endcase
        end

    function automatic logic [17:0] scaled(input logic signed [29:0] value);
        if (value >= 30'sd16777216) scaled = '1;
        else if (value < 0) scaled = '0;
        else scaled = 18'(value >>> 6);
    endfunction

    function automatic logic [WIDTH-1:0] shifted(input logic signed [17:0] value);
        if (value < 0) shifted = '0;
        else if (value > 18'((1 << WIDTH) - 1)) shifted = '1;
        else shifted = WIDTH'(value);
    endfunction

endmodule
