// Single-vector wrapper of pll_dividers for d_cosim, because vlnggen reorders ports.
// din  = {div_o[3:0], div_b[5:0], div_i[2:0], rst_n, ref_clk, vco_clk}
// dout = {prop_leg[2:0], boost, hold, out_d, fb_en, ref_en}
module pll_dividers_cosim (
    input  wire [15:0] din,
    output wire [7:0]  dout
);

    pll_dividers dividers (
        .ref_clk (din[1]),
        .vco_clk (din[0]),
        .rst_n   (din[2]),
        .div_i   (din[5:3]),
        .div_b   (din[11:6]),
        .div_o   (din[15:12]),
        .ref_en  (dout[0]),
        .fb_en   (dout[1]),
        .out_d   (dout[2]),
        .hold    (dout[3]),
        .boost   (dout[4]),
        .prop_leg(dout[7:5])
    );

endmodule
