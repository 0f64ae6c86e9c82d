`timescale 1ps/1ps

module zaptile_lock #(
    parameter int BITS = 13,
    parameter int WINDOW = 32,
    parameter int WINDOWS = 4
) (
    input  logic            ref_clk,
    input  logic            rst_n,
    input  logic            enable,
    input  logic            restart,
    input  logic [BITS-1:0] count,
    output logic            lock
);

    localparam int TIMER_BITS = $clog2(WINDOW);
    localparam int FILL_BITS = $clog2(WINDOWS);
    localparam int TOTAL = WINDOW * WINDOWS;

    // counts at the last WINDOWS window boundaries, newest first
    logic [BITS-1:0]       starts [WINDOWS];
    logic [BITS-1:0]       total;
    logic [TIMER_BITS-1:0] timer;
    logic [FILL_BITS-1:0]  filled;
    logic                  close;

    // fb edges in the last WINDOWS windows against their ref cycles, within one either way
    assign total = count - starts[WINDOWS-1];
    assign close = (total >= BITS'(TOTAL - 1)) && (total <= BITS'(TOTAL + 1));

    // a restart drops the windows that the step spans and keeps lock until the first verdict
    // on whole windows after it, because the loop stays closed through a band step
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < WINDOWS; i++) starts[i] <= '0;
            timer <= '0;
            filled <= '0;
            lock <= 1'b0;
        end else if (!enable || restart) begin
            starts[0] <= count;
            timer <= '0;
            filled <= '0;
            if (!enable) lock <= 1'b0;
        end else if (timer == TIMER_BITS'(WINDOW - 1)) begin
            starts[0] <= count;
            for (int i = 1; i < WINDOWS; i++) starts[i] <= starts[i-1];
            timer <= '0;
            if (filled == FILL_BITS'(WINDOWS - 1)) lock <= close;
            else filled <= filled + 1'b1;
        end else begin
            timer <= timer + 1'b1;
        end

endmodule
