`timescale 1ps/1ps

module zaptile_serial (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        sclk,
    input  logic        sdata,
    input  logic        sle,

    output logic [15:0] frame,
    output logic        taken,
    output logic        complete
);

    localparam int FRAME_BITS = 16;

    logic [1:0] sclk_sync, sdata_sync, sle_sync;
    logic       sclk_last, sle_last;
    logic [4:0] bits;
    logic       sclk_rise, sle_rise;

    // sclk clocks no flop: every pin passes two ref_clk flops and its edges are found here.
    // sclk and sle idle high through reset, so that a pin already low at release is no edge
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            sclk_sync <= 2'b11;
            sdata_sync <= 2'b00;
            sle_sync <= 2'b11;
            sclk_last <= 1'b1;
            sle_last <= 1'b1;
        end else begin
            sclk_sync <= {sclk_sync[0], sclk};
            sdata_sync <= {sdata_sync[0], sdata};
            sle_sync <= {sle_sync[0], sle};
            sclk_last <= sclk_sync[1];
            sle_last <= sle_sync[1];
        end

    assign sclk_rise = sclk_sync[1] && !sclk_last;
    assign sle_rise = sle_sync[1] && !sle_last;

    // shift while sle is low; the count stops one past a whole frame
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            frame <= '0;
            bits <= '0;
        end else if (sle_rise) begin
            bits <= '0;
        end else if (sclk_rise && !sle_sync[1]) begin
            frame <= {frame[FRAME_BITS-2:0], sdata_sync[1]};
            if (bits != 5'(FRAME_BITS + 1)) bits <= bits + 5'd1;
        end

    assign taken = sle_rise;
    assign complete = bits == 5'(FRAME_BITS);

endmodule
