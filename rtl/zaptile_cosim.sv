`timescale 1ps/1ps

// d_cosim with Icarus maps the first node of an instance's list to the top bit of the vector,
// so a deck lists din[7] (sle) first and ref_clk last, and dout[28] (test_out) first
module zaptile_cosim (
    input  logic [7:0]  din,
    output logic [28:0] dout
);

    zaptile_ctrl ctrl (
        .ref_clk(din[0]),
        .fb(din[1]),
        .rst_n(din[2]),
        .lo_n(din[3]),
        .hi(din[4]),
        .sclk(din[5]),
        .sdata(din[6]),
        .sle(din[7]),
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
        .busy(dout[26]),
        .refused(dout[27]),
        .test_out(dout[28])
    );

endmodule
