`timescale 1ps/1ps

module zaptile_fbcount_tb;

    localparam int CYCLES = 3000;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b1;
    logic [12:0] count;

    integer period = 600, cycle = 0, edges = 0, checks = 0, mismatches = 0, first_mismatch = -1;
    integer at_cut [0:2] = '{0, 0, 0};

    always #2000 ref_clk = !ref_clk;

    initial begin
        void'($value$plusargs("period=%d", period));
        #(16001);
        forever begin
            fb = 1'b1;
            #(period / 2);
            fb = 1'b0;
            #(period - period / 2);
        end
    end

    always @(posedge fb) edges = edges + 1;

    zaptile_fbcount counter (.fb(fb), .ref_clk(ref_clk), .rst_n(rst_n), .ref_rst_n(rst_n),
                             .count(count));

    // the count read at a rising edge holds the edges seen three falling edges before, and an
    // fb edge beside a falling edge may fall either side of it
    always @(negedge ref_clk) begin
        at_cut[2] = at_cut[1];
        at_cut[1] = at_cut[0];
        at_cut[0] = edges;
    end

    always @(posedge ref_clk) begin
        cycle = cycle + 1;
        if (rst_n && cycle > 8) begin
            checks = checks + 1;
            if ((^count === 1'bx) || (13'(at_cut[2]) - count > 13'd1 && count - 13'(at_cut[2]) > 13'd1)) begin
                mismatches = mismatches + 1;
                if (first_mismatch < 0) first_mismatch = cycle;
            end
        end
    end

    initial begin
        #1000 rst_n = 1'b0;
        #8000 rst_n = 1'b1;
        repeat (CYCLES) @(posedge ref_clk);
        $display("fbcount %0d %0d %0d %0d", checks, mismatches, first_mismatch, edges);
        if (mismatches != 0) begin
            $display("fbcount: %0d of %0d counts differ from the fb edges, first at cycle %0d",
                     mismatches, checks, first_mismatch);
            $fatal(1);
        end
        $display("done");
        $finish(0);
    end

endmodule
