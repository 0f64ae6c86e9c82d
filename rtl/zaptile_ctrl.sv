`timescale 1ps/1ps

module zaptile_ctrl (
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       rst_n,
    input  logic       lo_n,
    input  logic       hi,
    input  logic       sclk,
    input  logic       sdata,
    input  logic       sle,

    output logic       pd_n,
    output logic [3:0] band,
    output logic [6:0] pc,
    output logic [2:0] p,
    output logic [1:0] s,
    output logic       ld,
    output logic       pre_en,
    output logic [2:0] sel,
    output logic [1:0] wsel,
    output logic       lock,
    output logic       fail,
    output logic       busy,
    output logic       refused,
    output logic       test_out
);

    localparam int BITS = 13;

    logic [BITS-1:0] count;
    logic            lock_enable, lock_restart;
    logic [1:0]      reset_sync;
    logic            ref_rst_n;
    logic [3:0]      seq_band;
    logic [6:0]      seq_pc;

    logic [15:0] frame;
    logic        frame_taken, frame_complete;
    logic        req, pd, track, band_ovr, pump_ovr;
    logic [2:0]  req_p;
    logic [1:0]  req_s;
    logic [3:0]  band_val, band_limit;
    logic [6:0]  pump_val;

    logic       cal_clear, cal_count_short, cal_count_long, cal_choose, cal_trim;
    logic       cal_trim_segment, cal_drift, cal_drop, cal_upward;
    logic       cal_done, cal_found, cal_in_band, cal_above;
    logic [4:0] cal_ratio;
    logic [3:0] cal_band, cal_best_band;
    logic [2:0] cal_tap, cal_nearest_tap;
    logic [1:0] cal_segment, cal_code_segment;
    logic [6:0] cal_code;

    // ref domain reset, asserted at once and released on ref_clk through two flops
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign ref_rst_n = reset_sync[1];

    zaptile_serial port (
        .ref_clk(ref_clk),
        .rst_n(ref_rst_n),
        .sclk(sclk),
        .sdata(sdata),
        .sle(sle),
        .frame(frame),
        .taken(frame_taken),
        .complete(frame_complete)
    );

    zaptile_regs regs (
        .ref_clk(ref_clk),
        .rst_n(ref_rst_n),
        .frame(frame),
        .taken(frame_taken),
        .complete(frame_complete),
        .fb(fb),
        .lock(lock),
        .fail(fail),
        .req(req),
        .req_p(req_p),
        .req_s(req_s),
        .pd(pd),
        .track(track),
        .band_ovr(band_ovr),
        .band_val(band_val),
        .band_limit(band_limit),
        .pump_ovr(pump_ovr),
        .pump_val(pump_val),
        .refused(refused),
        .test_out(test_out)
    );

    zaptile_fbcount #(.BITS(BITS)) fbcount (
        .fb(fb),
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .ref_rst_n(ref_rst_n),
        .count(count)
    );

    zaptile_lock #(.BITS(BITS)) detector (
        .ref_clk(ref_clk),
        .rst_n(ref_rst_n),
        .enable(lock_enable),
        .restart(lock_restart),
        .count(count),
        .lock(lock)
    );

    zaptile_cal #(.BITS(BITS)) cal (
        .ref_clk(ref_clk),
        .rst_n(ref_rst_n),
        .clear(cal_clear),
        .count(count),
        .ratio(cal_ratio),
        .band_limit(band_limit),
        .count_short(cal_count_short),
        .count_long(cal_count_long),
        .choose(cal_choose),
        .trim(cal_trim),
        .trim_segment(cal_trim_segment),
        .drift(cal_drift),
        .drop(cal_drop),
        .band(cal_band),
        .tap(cal_tap),
        .segment(cal_segment),
        .upward(cal_upward),
        .done(cal_done),
        .found(cal_found),
        .in_band(cal_in_band),
        .above(cal_above),
        .best_band(cal_best_band),
        .code(cal_code),
        .code_segment(cal_code_segment),
        .nearest_tap(cal_nearest_tap)
    );

    zaptile_seq seq (
        .ref_clk(ref_clk),
        .rst_n(ref_rst_n),
        .pd(pd),
        .track(track),
        .lo_n(lo_n),
        .hi(hi),
        .req(req),
        .req_p(req_p),
        .req_s(req_s),
        .band_limit(band_limit),
        .lock(lock),
        .pd_n(pd_n),
        .band(seq_band),
        .pc(seq_pc),
        .p(p),
        .s(s),
        .ld(ld),
        .pre_en(pre_en),
        .sel(sel),
        .wsel(wsel),
        .fail(fail),
        .busy(busy),
        .lock_enable(lock_enable),
        .lock_restart(lock_restart),
        .cal_clear(cal_clear),
        .cal_ratio(cal_ratio),
        .cal_count_short(cal_count_short),
        .cal_count_long(cal_count_long),
        .cal_choose(cal_choose),
        .cal_trim(cal_trim),
        .cal_trim_segment(cal_trim_segment),
        .cal_drift(cal_drift),
        .cal_drop(cal_drop),
        .cal_band(cal_band),
        .cal_tap(cal_tap),
        .cal_segment(cal_segment),
        .cal_upward(cal_upward),
        .cal_done(cal_done),
        .cal_found(cal_found),
        .cal_in_band(cal_in_band),
        .cal_above(cal_above),
        .cal_best_band(cal_best_band),
        .cal_code(cal_code),
        .cal_code_segment(cal_code_segment),
        .cal_nearest_tap(cal_nearest_tap)
    );

    // overrides
    assign band = band_ovr ? band_val : seq_band;
    assign pc = pump_ovr ? pump_val : seq_pc;

endmodule
