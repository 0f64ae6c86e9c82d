`timescale 1ps/1ps

module zaptile_reset_tb;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b0;
    logic        running = 1'b1;
    logic        sclk = 1'b0, sdata = 1'b0, sle = 1'b1;
    logic [7:0]  din;
    logic [28:0] dout;

    always #2000 if (running) ref_clk = !ref_clk;
    always #2170 if (running) fb = !fb;

    // window inside
    assign din = {sle, sdata, sclk, 1'b0, 1'b1, rst_n, fb, ref_clk};

    task automatic send(input logic [15:0] word);
        sle = 1'b0;
        #1300;
        for (int i = 15; i >= 0; i--) begin
            sdata = word[i];
            #16000 sclk = 1'b1;
            #16000 sclk = 1'b0;
        end
        #16000 sle = 1'b1;
        #16000;
    endtask

    // K = 18, the test pin on ref_clk, then a frame that the second reset cuts
    initial begin
        #100000 send(16'h0042);
        send(16'h1006);
        #700000 send(16'h2f00);
    end

    zaptile_cosim dut (.din(din), .dout(dout));

    task automatic report(input string label);
        $display("outputs %s %b", label, dout);
        // every flop of the serial port, registers, fb counter, lock detector, sequencer and
        // calibration but the table
        $display("state %s %b", label, {
                 dut.ctrl.reset_sync,
                 dut.ctrl.port.sclk_sync, dut.ctrl.port.sdata_sync, dut.ctrl.port.sle_sync,
                 dut.ctrl.port.sclk_last, dut.ctrl.port.sle_last, dut.ctrl.port.frame, dut.ctrl.port.bits,
                 dut.ctrl.regs.req, dut.ctrl.regs.req_p, dut.ctrl.regs.req_s, dut.ctrl.regs.pd,
                 dut.ctrl.regs.track, dut.ctrl.regs.test_sel, dut.ctrl.regs.band_val, dut.ctrl.regs.band_ovr,
                 dut.ctrl.regs.band_limit, dut.ctrl.regs.pump_val, dut.ctrl.regs.pump_ovr,
                 dut.ctrl.regs.refused,
                 dut.ctrl.fbcount.binary, dut.ctrl.fbcount.gray, dut.ctrl.fbcount.sync1,
                 dut.ctrl.fbcount.sync2, dut.ctrl.fbcount.count,
                 dut.ctrl.detector.starts[0], dut.ctrl.detector.starts[1], dut.ctrl.detector.starts[2],
                 dut.ctrl.detector.starts[3], dut.ctrl.detector.timer, dut.ctrl.detector.filled,
                 dut.ctrl.detector.lock,
                 dut.ctrl.seq.state, dut.ctrl.seq.resume, dut.ctrl.seq.mode, dut.ctrl.seq.timer,
                 dut.ctrl.seq.blank, dut.ctrl.seq.outside, dut.ctrl.seq.hold, dut.ctrl.seq.attempts,
                 dut.ctrl.seq.searched, dut.ctrl.seq.loading, dut.ctrl.seq.target_p, dut.ctrl.seq.target_s,
                 dut.ctrl.seq.p_next, dut.ctrl.seq.s_next, dut.ctrl.seq.low, dut.ctrl.seq.high,
                 dut.ctrl.seq.last_band, dut.ctrl.seq.code, dut.ctrl.seq.code_segment, dut.ctrl.seq.code_tap,
                 dut.ctrl.seq.have_good, dut.ctrl.seq.good_p, dut.ctrl.seq.good_tap, dut.ctrl.seq.good_s,
                 dut.ctrl.seq.good_wsel, dut.ctrl.seq.good_band, dut.ctrl.seq.good_code,
                 dut.ctrl.seq.lo_n_sync, dut.ctrl.seq.hi_sync, dut.ctrl.seq.pd_sync, dut.ctrl.seq.pending, dut.ctrl.seq.pending_p, dut.ctrl.seq.pending_s,
                 dut.ctrl.seq.lock_enable, dut.ctrl.seq.lock_restart, dut.ctrl.seq.cal_clear,
                 dut.ctrl.seq.cal_ratio, dut.ctrl.seq.cal_count_short, dut.ctrl.seq.cal_count_long,
                 dut.ctrl.seq.cal_choose, dut.ctrl.seq.cal_trim, dut.ctrl.seq.cal_trim_segment,
                 dut.ctrl.seq.cal_drift, dut.ctrl.seq.cal_drop, dut.ctrl.seq.cal_band, dut.ctrl.seq.cal_tap,
                 dut.ctrl.seq.cal_segment, dut.ctrl.seq.cal_upward,
                 dut.ctrl.cal.state, dut.ctrl.cal.after, dut.ctrl.cal.product, dut.ctrl.cal.complete,
                 dut.ctrl.cal.stale, dut.ctrl.cal.done, dut.ctrl.cal.found, dut.ctrl.cal.above,
                 dut.ctrl.cal.best_band, dut.ctrl.cal.code, dut.ctrl.cal.code_segment,
                 dut.ctrl.cal.nearest_tap, dut.ctrl.cal.entry, dut.ctrl.cal.start, dut.ctrl.cal.edges,
                 dut.ctrl.cal.timer, dut.ctrl.cal.long_count, dut.ctrl.cal.count_band,
                 dut.ctrl.cal.count_tap, dut.ctrl.cal.phase, dut.ctrl.cal.read_value,
                 dut.ctrl.cal.read_band, dut.ctrl.cal.read_tap, dut.ctrl.cal.read_valid,
                 dut.ctrl.cal.held[0], dut.ctrl.cal.held[1], dut.ctrl.cal.held[2], dut.ctrl.cal.held[3],
                 dut.ctrl.cal.held[4], dut.ctrl.cal.held_band, dut.ctrl.cal.loaded, dut.ctrl.cal.cached,
                 dut.ctrl.cal.background, dut.ctrl.cal.low_end, dut.ctrl.cal.high_end,
                 dut.ctrl.cal.best_room, dut.ctrl.cal.by_segment, dut.ctrl.cal.chosen_segment,
                 dut.ctrl.cal.total, dut.ctrl.cal.slope_term, dut.ctrl.cal.operand, dut.ctrl.cal.steps,
                 dut.ctrl.cal.flat, dut.ctrl.cal.result, dut.ctrl.cal.drift_step,
                 dut.ctrl.cal.home, dut.ctrl.cal.offset, dut.ctrl.cal.own_offset, dut.ctrl.cal.span,
                 dut.ctrl.cal.copy
        });
    endtask

    initial begin
        #9000 report("in_reset");
        #20000 rst_n = 1'b1;
        #20000 report("after_reset");
        #2000000 report("calibrating");

        // reset in the middle of the band search, off the clock edges
        #1300 rst_n = 1'b0;
        #10000 report("in_second_reset");
        #7100 rst_n = 1'b1;
        #20000 report("after_second_reset");

        // reset with both clocks stopped, checked before any edge follows
        #2000000 running = 1'b0;
        #3000 rst_n = 1'b0;
        #500 report("stopped");
        #3000 running = 1'b1;
        #10000 rst_n = 1'b1;
        #20000 report("after_stopped");
        $display("done");
        $finish(0);
    end

endmodule
