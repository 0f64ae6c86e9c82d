`timescale 1ps/1ps

// Request sequencer of the behavioural loop: it plays program.hex into the logic's serial port,
// waiting on the logic's own lock and fail, so that a run lasts only as long as its steps; a wait
// that times out ends the run.
// Each word is op[31:28] and argument[27:0]:
//   1 ratio arg[4:0] as a DIV frame             2 wait for lock held arg[11:0] cycles,
//   3 wait arg cycles                             at most arg[27:12] x 16 cycles
//   4 rst_n = arg[0]                            5 BAND frame of band limit arg[3:0], then a CTRL
//   6 wait for fail, at most arg x 16 cycles      frame of pd = arg[4]
//   7 the ratio arg[4:0] written in power-down  8 wait until arg x 16 cycles from the start
//     (CTRL pd 1, DIV, CTRL pd 0)               9 heat = arg[0], cool = arg[1]
//  10 raw frame of arg[25:21] bits arg[20:0]   11 CTRL frame of {test_sel, auto, pd} = arg[4:0]
//   0 end of the program; other codes wait
// Ops 10 and 11 take a latch in arg[27:26]: 0 sle rises after the last bit, 1 sle stays low (a
// frame cut short), 2 sle rises once ld is high.
// ngspice's Icarus bridge hangs on a port wider than 32 bits, so the program's own signals
// leave on a second port
module zaptile_program (
    input  logic [3:0]  din,
    output logic [28:0] dout,
    output logic [20:0] status
);

    localparam int DEPTH = 256;
    localparam logic [1:0] ON_END = 2'd0, CUT = 2'd1, ON_LOAD = 2'd2;
    localparam logic [2:0] NONE = 3'd0, DIV_REQUEST = 3'd1, DIV_QUIET = 3'd2, CTRL = 3'd3, BAND = 3'd4;

    logic [31:0] program_words [0:DEPTH-1];
    logic [7:0]  step = 0;
    logic [31:0] timer = 0;
    logic [31:0] cycles = 0;
    logic [11:0] held = 0;
    logic        req = 0, rst_n = 0, done = 0, timed_out = 0, heat = 0, cool = 0;
    logic [7:0]  req_cycles = 0;
    logic [28:0] logic_out;

    // what the accepted frames hold, as far as the program wrote them
    logic [2:0]  req_p = 3'd3;
    logic [1:0]  req_s = 2'd0;
    logic        pd = 0, track = 1;
    logic [2:0]  test_sel = 3'd0;
    logic [3:0]  band_limit = 4'd15;

    // serial port
    logic        sclk = 0, sdata = 0, sle = 1;
    logic        framing = 0, frame_done = 0;
    logic [1:0]  part = 0;
    logic [9:0]  tick = 0;
    logic [20:0] word = 0;
    logic [4:0]  length = 0;
    logic [1:0]  latch = ON_END;
    logic [2:0]  kind = NONE;
    logic [9:0]  last_fall;

    assign last_fall = {2'b00, length, 3'd0};

    wire ref_clk = din[0];
    wire ld = logic_out[17];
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
        .din({sle, sdata, sclk, din[3], din[2], rst_n, din[1], din[0]}),
        .dout(logic_out)
    );

    // the frame that an op sends as its part
    logic [20:0] next_word;
    logic [4:0]  next_length;
    logic [1:0]  next_latch;
    logic [2:0]  next_kind;
    logic [1:0]  last_part;

    always @* begin
        next_length = 5'd16;
        next_latch = ON_END;
        next_kind = NONE;
        next_word = 21'd0;
        last_part = 2'd0;
        case (op)
            4'd1: begin
                next_word = {5'd0, 4'h0, 4'h0, 1'b0, arg[4:2], 2'b00, arg[1:0]};
                next_kind = DIV_REQUEST;
            end
            4'd5: begin
                last_part = 2'd1;
                if (part == 2'd0) begin
                    next_word = {5'd0, 4'h2, arg[3:0], 8'h00};
                    next_kind = BAND;
                end else begin
                    next_word = {5'd0, 4'h1, 7'd0, test_sel, track, arg[4]};
                    next_kind = CTRL;
                end
            end
            4'd7: begin
                last_part = 2'd2;
                if (part == 2'd1) begin
                    next_word = {5'd0, 4'h0, 4'h0, 1'b0, arg[4:2], 2'b00, arg[1:0]};
                    next_kind = DIV_QUIET;
                end else begin
                    next_word = {5'd0, 4'h1, 7'd0, test_sel, track, part == 2'd0};
                    next_kind = CTRL;
                end
            end
            4'd10: begin
                next_word = arg[20:0];
                next_length = arg[25:21];
                next_latch = arg[27:26];
            end
            4'd11: begin
                next_word = {5'd0, 4'h1, 7'd0, arg[4:0]};
                next_latch = arg[27:26];
                next_kind = CTRL;
            end
            default: ;
        endcase
    end

    // sclk at 8 ref_clk periods (31.25 MHz); sdata moves with sclk's fall, 16 ns from either
    // rise, and sle rises 16 ns after the last fall
    always @(posedge ref_clk) begin
        frame_done <= 0;
        if (framing) begin
            tick <= tick + 1;
            if (tick < last_fall) begin
                if (tick[2:0] == 3'd4)
                    sclk <= 1;
                else if (tick[2:0] == 3'd0) begin
                    sclk <= 0;
                    sdata <= word[5'(length - 5'd1 - 5'(tick[9:3]))];
                end
            end else if (tick == last_fall) begin
                sclk <= 0;
                sdata <= 0;
                if (latch == CUT) begin
                    framing <= 0;
                    frame_done <= 1;
                end
            end else if (tick == last_fall + 4) begin
                if (latch == ON_END || (latch == ON_LOAD && ld)) begin
                    sle <= 1;
                    case (kind)
                        DIV_REQUEST, DIV_QUIET: begin
                            req_p <= word[6:4];
                            req_s <= word[1:0];
                            if (kind == DIV_REQUEST) begin
                                req <= 1;
                                req_cycles <= 8;
                            end
                        end
                        CTRL: begin
                            pd <= word[0];
                            track <= word[1];
                            test_sel <= word[4:2];
                        end
                        BAND: band_limit <= word[11:8];
                        default: ;
                    endcase
                end else
                    tick <= tick;
            end else if (tick == last_fall + 8) begin
                framing <= 0;
                frame_done <= 1;
            end
        end
        if (req_cycles != 0) begin
            req_cycles <= req_cycles - 1;
            if (req_cycles == 1)
                req <= 0;
        end

        held <= lock ? ((held == 12'hfff) ? held : held + 1) : 12'd0;
        cycles <= cycles + 1;

        if (!done) case (op)
            4'd0: done <= 1;
            4'd1, 4'd5, 4'd7, 4'd10, 4'd11: begin
                if (frame_done) begin
                    if (part == last_part) begin
                        part <= 0;
                        step <= step + 1;
                    end else
                        part <= part + 1;
                end else if (!framing) begin
                    framing <= 1;
                    tick <= 1;
                    word <= next_word;
                    length <= next_length;
                    latch <= next_latch;
                    kind <= next_kind;
                    sle <= 0;
                    sclk <= 0;
                    sdata <= next_word[5'(next_length - 5'd1)];
                end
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
    assign status = {cool, heat, timed_out, done, sle, track, pd, test_sel, band_limit, rst_n, req_s, req_p,
                     req};

endmodule
