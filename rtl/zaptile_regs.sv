`timescale 1ps/1ps

module zaptile_regs (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [15:0] frame,
    input  logic        taken,
    input  logic        complete,
    input  logic        fb,
    input  logic        lock,
    input  logic        fail,

    output logic        req,
    output logic [2:0]  req_p,
    output logic [1:0]  req_s,
    output logic        pd,
    output logic        track,
    output logic        band_ovr,
    output logic [3:0]  band_val,
    output logic [3:0]  band_limit,
    output logic        pump_ovr,
    output logic [6:0]  pump_val,
    output logic        refused,
    output logic        test_out
);

    localparam logic [3:0] DIV = 4'd0, CTRL = 4'd1, BAND = 4'd2, PUMP = 4'd3;

    logic [3:0]  address;
    logic [11:0] data;
    logic [3:0]  ratio_p, ratio_s;
    logic        ratio_legal, accepted;
    logic [2:0]  test_sel;

    assign address = frame[15:12];
    assign data = frame[11:0];
    assign ratio_p = data[7:4];
    assign ratio_s = data[3:0];

    // frame checks
    assign ratio_legal = (ratio_p >= 4'd3) && (ratio_p <= 4'd6) && (ratio_s <= 4'd3)
        && ({ratio_p, 2'b00} + {2'b00, ratio_s} <= 6'd24);

    always_comb
        case (address)
            DIV: accepted = complete && ratio_legal;
            CTRL, BAND, PUMP: accepted = complete;
            default: accepted = 1'b0;
        endcase

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            req <= 1'b0;
            req_p <= 3'd3;
            req_s <= 2'd0;
            pd <= 1'b0;
            track <= 1'b1;
            test_sel <= 3'd0;
            band_val <= 4'd0;
            band_ovr <= 1'b0;
            band_limit <= 4'd15;
            pump_val <= 7'd0;
            pump_ovr <= 1'b0;
            refused <= 1'b0;
        end else begin
            req <= 1'b0;
            if (taken) begin
                refused <= !accepted;
                if (accepted)
                    case (address)
                        DIV: begin
                            req <= 1'b1;
                            req_p <= ratio_p[2:0];
                            req_s <= ratio_s[1:0];
                        end
                        CTRL: begin
                            pd <= data[0];
                            track <= data[1];
                            test_sel <= data[4:2];
                        end
                        BAND: begin
                            band_val <= data[3:0];
                            band_ovr <= data[4];
                            band_limit <= data[11:8];
                        end
                        default: begin
                            pump_val <= data[6:0];
                            pump_ovr <= data[7];
                        end
                    endcase
            end
        end

    // test pin: the phase detector's inputs or a status
    always_comb
        case (test_sel)
            3'd1: test_out = ref_clk;
            3'd2: test_out = fb;
            3'd3: test_out = lock;
            3'd4: test_out = fail;
            3'd5: test_out = refused;
            default: test_out = 1'b0;
        endcase

endmodule
