`timescale 1ps/1ps

module zaptile_reset_tb;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b0;
    logic [28:0] din;
    logic [26:0] dout;

    always #2000 ref_clk = !ref_clk;
    always #2170 fb = !fb;

    // K = 18 requested, window inside, no overrides, no band limit
    assign din = {7'd0, 1'b0, 4'd15, 4'd0, 1'b0, 1'b0, 2'd2, 3'd4, 1'b0, 1'b0, 1'b1, rst_n, fb, ref_clk};

    zaptile_cosim dut (.din(din), .dout(dout));

    task automatic report(input string label);
        $display("outputs %s %b", label, dout);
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
        $display("done");
        $finish(0);
    end

endmodule
