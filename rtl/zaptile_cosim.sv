`timescale 1ps/1ps

// d_cosim with Icarus maps the first node of an instance's list to the top bit of the vector,
// so a deck lists din[28] first and ref_clk last, and dout[26] (busy) first
module zaptile_cosim (
    input  logic [28:0] din,
    output logic [26:0] dout
);

    zaptile_ctrl ctrl (
        .ref_clk(din[0]),
        .fb(din[1]),
        .rst_n(din[2]),
        .lo_n(din[3]),
        .hi(din[4]),
        .req(din[5]),
        .req_p(din[8:6]),
        .req_s(din[10:9]),
        .pd(din[11]),
        .band_ovr(din[12]),
        .band_val(din[16:13]),
        .band_limit(din[20:17]),
        .pump_ovr(din[21]),
        .pump_val(din[28:22]),
        .pd_n(dout[0]),
        .band(dout[4:1]),
        .pc(dout[11:5]),
        .p(dout[14:12]),
        .s(dout[16:15]),
        .ld(dout[17]),
        .pre_en(dout[18]),
        .sel(dout[21:19]),
        .wsel(dout[23:22]),
        .lock(dout[24]),
        .fail(dout[25]),
        .busy(dout[26])
    );

endmodule
