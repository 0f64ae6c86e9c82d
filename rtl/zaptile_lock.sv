`timescale 1ps/1ps

module zaptile_lock #(
    parameter int BITS = 13,
    parameter int WINDOW = 32,
    parameter int WINDOWS = 4
) (
    input  logic            ref_clk,
    input  logic            rst_n,
    input  logic            enable,
    input  logic [BITS-1:0] count,
    output logic            lock
);

    localparam int TIMER_BITS = $clog2(WINDOW);

    logic [BITS-1:0]       start, edges;
    logic [TIMER_BITS-1:0] timer;
    logic [2:0]            streak;
    logic                  close;

    // fb edges in the window against the ref cycles, within one either way
    assign edges = count - start;
    assign close = (edges >= BITS'(WINDOW - 1)) && (edges <= BITS'(WINDOW + 1));

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            start <= '0;
            timer <= '0;
            streak <= '0;
            lock <= 1'b0;
        end else if (!enable) begin
            start <= count;
            timer <= '0;
            streak <= '0;
            lock <= 1'b0;
        end else if (timer == TIMER_BITS'(WINDOW - 1)) begin
            start <= count;
            timer <= '0;
            if (!close) begin
                streak <= '0;
                lock <= 1'b0;
            end else if (streak == 3'(WINDOWS - 1)) begin
                lock <= 1'b1;
            end else begin
                streak <= streak + 3'd1;
            end
        end else begin
            timer <= timer + 1'b1;
        end

endmodule
