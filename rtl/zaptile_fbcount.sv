`timescale 1ps/1ps

module zaptile_fbcount #(
    parameter int BITS = 13
) (
    input  logic            fb,
    input  logic            ref_clk,
    input  logic            rst_n,
    input  logic            ref_rst_n,
    output logic [BITS-1:0] count
);

    logic [BITS-1:0] binary, gray, next;

    assign next = binary + 1'b1;

    // fb domain
    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= next;
            gray <= next ^ (next >> 1);
        end

    // two flops on the falling edge of ref_clk, which cut the windows
    logic [BITS-1:0] sync1, sync2;

    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            sync1 <= '0;
            sync2 <= '0;
        end else begin
            sync1 <= gray;
            sync2 <= sync1;
        end

    function automatic logic [BITS-1:0] to_binary(input logic [BITS-1:0] code);
        for (int i = 0; i < BITS; i++)
            to_binary[i] = ^(code >> i);
    endfunction

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) count <= '0;
        else count <= to_binary(sync2);

endmodule
