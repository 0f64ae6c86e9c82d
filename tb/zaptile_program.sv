`timescale 1ps/1ps

// Request sequencer of the behavioural loop: it plays program.hex into the logic's request
// fields, waiting on the logic's own lock and fail, so that a run lasts only as long as its steps;
// a wait that times out ends the run.
// Each word is op[31:28] and argument[27:0]:
//   1 request ratio arg[4:0] (req pulse of 8 cycles)   2 wait for lock held arg[11:0] cycles,
//   3 wait arg cycles                                 at most arg[27:12] x 16 cycles
//   4 rst_n = arg[0]                                  5 band_limit = arg[3:0], pd = arg[4]
//   6 wait for fail, at most arg x 16 cycles          7 set the ratio fields without a request
//   8 wait until arg x 16 cycles from the start       9 heat = arg[0], cool = arg[1]
//   0 end of the program; other codes wait
// ngspice's Icarus bridge hangs on a port wider than 32 bits, so the program's own signals
// leave on a second port
module zaptile_program (
    input  logic [3:0]  din,
    output logic [26:0] dout,
    output logic [14:0] status
);

    localparam int DEPTH = 256;

    logic [31:0] program_words [0:DEPTH-1];
    logic [7:0]  step = 0;
    logic [31:0] timer = 0;
    logic [31:0] cycles = 0;
    logic [11:0] held = 0;
    logic        req = 0, rst_n = 0, done = 0, timed_out = 0, heat = 0, cool = 0, pd = 0;
    logic [2:0]  req_p = 3'd3;
    logic [1:0]  req_s = 2'd0;
    logic [3:0]  band_limit = 4'd15;
    logic [26:0] logic_out;
    logic [7:0]  req_cycles = 0;

    wire ref_clk = din[0];
    wire lock = logic_out[24];
    wire fail = logic_out[25];
    wire [3:0]  op = program_words[step][31:28];
    wire [27:0] arg = program_words[step][27:0];

    initial begin
        for (int i = 0; i < DEPTH; i++)
            program_words[i] = 32'h0;
        $readmemh("program.hex", program_words);
    end

    zaptile_cosim logic_top (
        .din({7'd0, 1'b0, band_limit, 4'd0, 1'b0, pd, req_s, req_p, req, din[3], din[2], rst_n,
              din[1], din[0]}),
        .dout(logic_out)
    );

    always @(posedge ref_clk) begin
        if (req_cycles != 0) begin
            req_cycles <= req_cycles - 1;
            if (req_cycles == 1)
                req <= 0;
        end
        held <= lock ? ((held == 12'hfff) ? held : held + 1) : 12'd0;
        cycles <= cycles + 1;

        if (!done) case (op)
            4'd0: done <= 1;
            4'd1: begin
                req_p <= arg[4:2];
                req_s <= arg[1:0];
                req <= 1;
                req_cycles <= 8;
                step <= step + 1;
            end
            4'd2: begin
                if (lock && held + 1 >= arg[11:0]) begin
                    timer <= 0;
                    step <= step + 1;
                end else if (timer >= {arg[27:12], 4'd0}) begin
                    timed_out <= 1;
                    done <= 1;
                end else
                    timer <= timer + 1;
            end
            4'd3: begin
                if (timer + 1 >= arg) begin
                    timer <= 0;
                    step <= step + 1;
                end else
                    timer <= timer + 1;
            end
            4'd4: begin
                rst_n <= arg[0];
                step <= step + 1;
            end
            4'd5: begin
                band_limit <= arg[3:0];
                pd <= arg[4];
                step <= step + 1;
            end
            4'd6: begin
                if (fail) begin
                    timer <= 0;
                    step <= step + 1;
                end else if (timer >= {arg, 4'd0}) begin
                    timed_out <= 1;
                    done <= 1;
                end else
                    timer <= timer + 1;
            end
            4'd7: begin
                req_p <= arg[4:2];
                req_s <= arg[1:0];
                step <= step + 1;
            end
            4'd8: begin
                if (cycles >= {arg, 4'd0})
                    step <= step + 1;
            end
            4'd9: begin
                heat <= arg[0];
                cool <= arg[1];
                step <= step + 1;
            end
            // a clock edge at time 0 can come before the program is read
            default: ;
        endcase
    end

    assign dout = logic_out;
    assign status = {cool, heat, timed_out, done, band_limit, rst_n, req_s, req_p, req};

endmodule
