`timescale 1ps/1ps

module zaptile_lock_tb;

    localparam int CYCLES = 4096;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b1;
    logic [12:0] count;
    logic        lock, restart = 1'b0, enable = 1'b0;

    integer period = 4000, offset = 0, period_after = 4000, change_at = CYCLES, restart_at = -1;
    integer cycle = 0, edges = 0, first_lock = -1, drops = 0, last_drop = -1;
    integer checks = 0, mismatches = 0, max_step = 0;
    integer at_cut [0:2];
    logic   locked_before = 1'b0;
    logic [12:0] previous = '0;

    always #2000 ref_clk = !ref_clk;

    // fb rises at the falling edge of ref_clk plus offset, then every period
    initial begin
        void'($value$plusargs("period=%d", period));
        void'($value$plusargs("offset=%d", offset));
        void'($value$plusargs("period_after=%d", period_after));
        void'($value$plusargs("change_at=%d", change_at));
        void'($value$plusargs("restart_at=%d", restart_at));
        #(16000 + offset);
        forever begin
            fb = 1'b1;
            #(((cycle >= change_at) ? period_after : period) / 2);
            fb = 1'b0;
            #(((cycle >= change_at) ? period_after : period) - ((cycle >= change_at) ? period_after : period) / 2);
        end
    end

    always @(posedge fb) edges = edges + 1;

    zaptile_fbcount counter (.fb(fb), .ref_clk(ref_clk), .rst_n(rst_n), .ref_rst_n(rst_n),
                             .count(count));
    zaptile_lock detector (.ref_clk(ref_clk), .rst_n(rst_n), .enable(enable), .restart(restart),
                           .count(count), .lock(lock));

    // the count read at a rising edge holds the edges seen three falling edges before
    always @(negedge ref_clk) begin
        at_cut[2] = at_cut[1];
        at_cut[1] = at_cut[0];
        at_cut[0] = edges;
    end

    always @(posedge ref_clk) begin
        cycle = cycle + 1;
        if (rst_n && cycle > 8) begin
            checks = checks + 1;
            if (13'(at_cut[2]) - count > 13'd1) mismatches = mismatches + 1;
            if (int'(count - previous) > max_step) max_step = int'(count - previous);
        end
        previous = count;
        restart <= (cycle == restart_at);

        // the detector starts once fb has run through the count's flops, as it does in the
        // logic, where lock is enabled long after reset
        enable <= rst_n && cycle >= 16;
        if (lock && first_lock < 0) first_lock = cycle;
        if (!lock && locked_before) begin
            drops = drops + 1;
            last_drop = cycle;
        end
        locked_before = lock;
    end

    initial begin
        #1000 rst_n = 1'b0;
        #9000 rst_n = 1'b1;
        repeat (CYCLES) @(posedge ref_clk);
        $display("crossing %0d %0d %0d", checks, mismatches, max_step);
        $display("lock %0d %0d %0d %0d", first_lock, drops, last_drop, lock);
        $display("done");
        $finish(0);
    end

endmodule
