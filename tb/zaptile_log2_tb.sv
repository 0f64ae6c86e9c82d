`timescale 1ps/1ps

module zaptile_log2_tb;

    logic [12:0] value;
    logic [13:0] result;

    zaptile_log2 dut (.value(value), .result(result));

    initial begin
        for (int i = 0; i < 8192; i++) begin
            value = 13'(i);
            #1 $display("%0d %0d", i, result);
        end
        $display("done");
        $finish(0);
    end

endmodule
