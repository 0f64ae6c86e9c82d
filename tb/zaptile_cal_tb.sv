`timescale 1ps/1ps

module zaptile_cal_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [12:0] count = '0;
    logic [4:0]  ratio = 5'd12;
    logic [3:0]  band_limit = 4'd15;
    logic        count_short = 1'b0, count_long = 1'b0, choose = 1'b0, trim = 1'b0;
    logic        trim_segment = 1'b0, drift = 1'b0, drop = 1'b0, upward = 1'b0;
    logic [3:0]  band = '0;
    logic [2:0]  tap = '0;
    logic [1:0]  segment = '0;
    logic        done, found, in_band, above;
    logic [3:0]  best_band;
    logic [6:0]  code;
    logic [1:0]  code_segment;
    logic [2:0]  nearest_tap;

    always #2000 ref_clk = !ref_clk;

    // fb edges arrive at rate per 512 ref cycles
    integer rate = 0, phase = 0;

    always @(posedge ref_clk) begin
        phase = phase + rate;
        count <= count + 13'(phase / 512);
        phase = phase % 512;
    end

    zaptile_cal dut (.*, .clear(1'b0));

    localparam int SHORT = 0, LONG = 1, CHOOSE = 2, TRIM = 3, SEGMENT = 4, DRIFT = 5;

    task automatic command(input int kind);
        @(posedge ref_clk);
        count_short <= (kind == SHORT);
        count_long <= (kind == LONG);
        choose <= (kind == CHOOSE);
        trim <= (kind == TRIM);
        trim_segment <= (kind == SEGMENT);
        drift <= (kind == DRIFT);
        @(posedge ref_clk);
        {count_short, count_long, choose, trim, trim_segment, drift} <= '0;
        while (!done) @(posedge ref_clk);
    endtask

    integer file, status, value, counts[5], middle[16], bands[$];
    string  word;

    initial begin
        if (!$value$plusargs("cases=%s", word)) $fatal(1, "no +cases file");
        file = $fopen(word, "r");
        if (file == 0) $fatal(1, "cannot open %s", word);
        repeat (3) @(posedge ref_clk);
        rst_n = 1'b1;

        while ($fscanf(file, "%s", word) == 1) begin
            if (word == "counts") begin
                status = $fscanf(file, "%d %d %d %d %d %d", value, counts[0], counts[1],
                                 counts[2], counts[3], counts[4]);
                band = 4'(value);
                bands.push_back(value);
                for (int i = 0; i < 5; i++) begin
                    middle[value] = counts[2];
                    rate = counts[i];
                    tap = 3'(i);
                    command(LONG);
                end
            end else if (word == "ratio") begin
                status = $fscanf(file, "%d", value);
                ratio = 5'(value);
                command(CHOOSE);
                $display("choose %0d %0d %0d", value, found, best_band);
                foreach (bands[i]) begin
                    band = 4'(bands[i]);
                    command(TRIM);
                    $display("trim %0d %0d %0d %0d %0d %0d", value, bands[i], found, code,
                             code_segment, nearest_tap);
                    rate = middle[bands[i]];
                    command(SHORT);
                    $display("short %0d %0d %0d", value, bands[i], above);
                end
                // in_band for the band that the sequencer presents, low until its entry is read
                foreach (bands[i]) begin
                    @(posedge ref_clk);
                    band <= 4'(bands[i]);
                    @(posedge ref_clk);
                    #1 $display("early %0d %0d %0d", value, bands[i], in_band);
                    repeat (48) @(posedge ref_clk);
                    #1 $display("inband %0d %0d %0d", value, bands[i], in_band);
                end
            end else if (word == "segments") begin
                foreach (bands[i])
                    for (int j = 0; j < 4; j++) begin
                        band = 4'(bands[i]);
                        segment = 2'(j);
                        command(SEGMENT);
                        $display("segment %0d %0d %0d %0d", bands[i], j, found, code);
                    end
            end else if (word == "target") begin
                status = $fscanf(file, "%d", value);
                ratio = 5'(value);
            end else if (word == "drift") begin
                status = $fscanf(file, "%d %s", value, word);
                band = 4'(value);
                upward = (word == "up");
                command(DRIFT);
                $display("drift %0d %0d %0d %0d %0d %0d %0d", ratio, value, upward, found, code,
                         code_segment, nearest_tap);
                value = upward ? value + 1 : value - 1;
                for (int j = 0; j < 4; j++) begin
                    band = 4'(value);
                    segment = 2'(j);
                    command(SEGMENT);
                    $display("shifted %0d %0d %0d %0d", value, j, found, code);
                end
            end else if (word == "limit") begin
                status = $fscanf(file, "%d", value);
                band_limit = 4'(value);
            end else begin
                $fatal(1, "unknown case line %s", word);
            end
        end
        $display("done");
        $finish(0);
    end

endmodule
