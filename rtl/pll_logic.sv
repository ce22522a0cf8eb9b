// Divider logic of the PLL with the kit cells that launch its clock edges.
module pll_logic (
    input  logic       ref_clk,
    input  logic       vco_clk,
    input  logic       rst_n,
    input  logic [2:0] div_i,
    input  logic [5:0] div_b,
    input  logic [3:0] div_o,
    output logic       fref,
    output logic       ffb,
    output logic       clkout_q,
    output logic       hold,
    output logic       boost,
    output logic [2:0] prop_leg
);

    logic ref_en;
    logic fb_en;
    logic out_d;

    pll_dividers dividers (
        .ref_clk (ref_clk),
        .vco_clk (vco_clk),
        .rst_n   (rst_n),
        .div_i   (div_i),
        .div_b   (div_b),
        .div_o   (div_o),
        .ref_en  (ref_en),
        .fb_en   (fb_en),
        .out_d   (out_d),
        .hold    (hold),
        .boost   (boost),
        .prop_leg(prop_leg)
    );

    // Edge cells
    // The edges the analog blocks time come straight from these cells, clocked by ref_clk
    // and vco_clk, and never from the counters. The clock gates latch their enables while
    // the clock is low, and the enables change just after a rising edge.
    sky130_fd_sc_hd__dlclkp_1 ref_gate (
        .CLK  (ref_clk),
        .GATE (ref_en),
        .GCLK (fref)
    );

    sky130_fd_sc_hd__dlclkp_1 fb_gate (
        .CLK  (vco_clk),
        .GATE (fb_en),
        .GCLK (ffb)
    );

    sky130_fd_sc_hd__dfxtp_4 out_flop (
        .CLK (vco_clk),
        .D   (out_d),
        .Q   (clkout_q)
    );

endmodule
