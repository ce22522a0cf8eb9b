// Reference, feedback and output dividers of the PLL, with the reset synchronisers, hold and
// the acquisition boost. Each counter runs in its own clock domain (ref_clk or vco_clk) and
// every flop is reset asynchronously by the two-flop synchroniser of that domain. The
// feedback divider puts a full-rate 2/3 prescaler ahead of a counter clocked once per
// prescaler cycle (B = 2P + S), so that only single-gate paths run at the full VCO rate.
// boost is high from the release of hold until BOOST_CLEAN comparison periods in a row have
// each held exactly one feedback terminal count, and again after any period that does not.
// prop_leg selects the proportional pump's legs from B, so that the damping holds over B.
module pll_dividers #(
    parameter int BOOST_CLEAN = 7
) (
    input  logic       ref_clk,
    input  logic       vco_clk,
    input  logic       rst_n,
    input  logic [2:0] div_i,
    input  logic [5:0] div_b,
    input  logic [3:0] div_o,
    output logic       ref_en,
    output logic       fb_en,
    output logic       out_d,
    output logic       hold,
    output logic       boost,
    output logic [2:0] prop_leg
);

    // Reset synchronisers
    logic [1:0] ref_reset_sync;
    logic [1:0] vco_reset_sync;
    logic       ref_rst_n;
    logic       vco_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_sync <= '0;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge vco_clk or negedge rst_n)
        if (!rst_n) vco_reset_sync <= '0;
        else        vco_reset_sync <= {vco_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];
    assign vco_rst_n = vco_reset_sync[1];

    // Hold until both domains run
    // vco_rst_n crosses into the ref_clk domain through its own two flops. hold is stored
    // inverted, as running, so that it reads high from an all-zero start. Verilator starts
    // every flop at zero and sees no reset edge when rst_n is low from time zero.
    logic [1:0] vco_ready_sync;
    logic       running;

    /* verilator lint_off SYNCASYNCNET */
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            vco_ready_sync <= '0;
            running        <= 1'b0;
        end else begin
            vco_ready_sync <= {vco_ready_sync[0], vco_rst_n};
            running        <= vco_ready_sync[1];
        end
    /* verilator lint_on SYNCASYNCNET */

    assign hold = ~running;

    // Reference divider
    // ref_en is high exactly when ref_count is zero, one ref_clk cycle in I.
    logic [2:0] ref_count;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            ref_count <= 3'd1;
            ref_en    <= 1'b0;
        end else if (ref_en) begin
            ref_count <= div_i;
            ref_en    <= div_i == 3'd0;
        end else begin
            ref_count <= ref_count - 3'd1;
            ref_en    <= ref_count == 3'd1;
        end

    // Feedback divider code map
    logic [4:0] fb_half;
    logic       fb_half_odd;

    assign fb_half     = div_b < 6'd4 ? 5'd2 : div_b[5:1];
    assign fb_half_odd = div_b >= 6'd4 && div_b[0];

    // Full-rate prescaler
    // tick is high for one cycle in every prescaler cycle, which lasts two cycles, or three
    // when swallow is set. fb_half_clk is tick one cycle later and clocks the counter, so
    // only the paths into these four flops run at the full VCO rate.
    logic tick;
    logic extra;
    logic fb_half_clk;
    logic swallow;
    logic fb_last;

    always_ff @(posedge vco_clk or negedge vco_rst_n)
        if (!vco_rst_n) begin
            tick        <= 1'b0;
            extra       <= 1'b0;
            fb_half_clk <= 1'b0;
            fb_en       <= 1'b0;
        end else begin
            tick        <= ~(tick | extra);
            extra       <= tick & swallow;
            fb_half_clk <= tick;
            fb_en       <= tick & fb_last;
        end

    // Half-rate counter
    // fb_count steps once per prescaler cycle and runs P cycles from each reload. fb_last
    // marks the last of them, ahead of the tick that reads it. When B is odd, swallow
    // stretches the first prescaler cycle after the reload, so that P and S always come
    // from the same reload. Their paths into the full-rate flops have two VCO cycles,
    // because tick is low in the cycle in which they change.
    logic [4:0] fb_count;

    always_ff @(posedge fb_half_clk or negedge vco_rst_n)
        if (!vco_rst_n) begin
            fb_count <= 5'd1;
            fb_last  <= 1'b0;
            swallow  <= 1'b0;
        end else begin
            fb_count <= fb_count == 5'd0 ? fb_half - 5'd1 : fb_count - 5'd1;
            fb_last  <= fb_count == 5'd1;
            swallow  <= fb_count == 5'd0 && fb_half_odd;
        end

    // Feedback count for the slip detector
    // A 2-bit Gray (Johnson) count steps once per feedback period, on the half-rate clock
    // at the reload. It changes about one VCO cycle before the ffb edge, so only a load
    // on fb_half_clk and the fb_count decode is added, and nothing on the full-rate flops.
    logic [1:0] fb_gray;

    always_ff @(posedge fb_half_clk or negedge vco_rst_n)
        if (!vco_rst_n)          fb_gray <= 2'b00;
        else if (fb_count == '0) fb_gray <= {fb_gray[0], ~fb_gray[1]};

    // Slip detector
    // fb_gray is sampled on falling edges of ref_clk. In lock the count changes within
    // one VCO cycle and a few gate delays of the fref edge, which is a rising edge of
    // ref_clk, so a falling edge never meets it while it moves and a locked loop can't
    // read a false slip. Sampling at the fref edge itself would. The comparison is made
    // on the falling edges where ref_en is high, one in I, so each window holds exactly
    // one fref edge.
    logic [1:0] gray_meta;
    logic [1:0] gray_sync;
    logic [1:0] gray_last;
    logic [1:0] gray_step;
    logic [2:0] clean_count;
    logic       clean;
    logic       settled;

    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_meta <= 2'b00;
            gray_sync <= 2'b00;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end

    // Periods counted in binary, {g1, g1 ^ g0}, modulo 4
    assign gray_step = {gray_sync[1], gray_sync[1] ^ gray_sync[0]}
                     - {gray_last[1], gray_last[1] ^ gray_last[0]};
    assign clean = gray_step == 2'd1;

    // clean_count and settled restart while hold is high, so the boost starts with the
    // release. boost is hold and settled both low, and the two never change on the same
    // edge, so it can't glitch.
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_last   <= 2'b00;
            clean_count <= 3'd0;
            settled     <= 1'b0;
        end else if (!running) begin
            gray_last   <= gray_sync;
            clean_count <= 3'd0;
            settled     <= 1'b0;
        end else if (ref_en) begin
            gray_last <= gray_sync;
            if (!clean) begin
                clean_count <= 3'd0;
                settled     <= 1'b0;
            end else if (clean_count != 3'(BOOST_CLEAN - 1)) begin
                clean_count <= clean_count + 3'd1;
            end else begin
                settled <= 1'b1;
            end
        end

    assign boost = running & ~settled;

    // Proportional pump legs
    // The pump runs 3 + prop_leg quarters of its B = 12 current (legs of 1, 2 and 4
    // quarters), the first step at or above sqrt(B / 12), so zeta stays within 1.31 times
    // its B = 12 value from B = 4 to 36. While boost multiplies the integrating pump by
    // four, the legs double the proportional pump (up to ten quarters), which keeps the
    // boosted loop damped, so the phase error left at the boost's release, and with it
    // the lock time, depends little on the release phase. boost changes on falling
    // ref_clk edges, so prop_leg follows it half a period later, never with it.
    logic [2:0] leg_code;

    always_comb
        if (div_b <= 6'd6)       leg_code = 3'd0;
        else if (div_b <= 6'd12) leg_code = 3'd1;
        else if (div_b <= 6'd18) leg_code = 3'd2;
        else if (div_b <= 6'd27) leg_code = 3'd3;
        else                     leg_code = 3'd4;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)                prop_leg <= 3'd1;
        else if (!boost)               prop_leg <= leg_code;
        else if (leg_code == 3'd0)     prop_leg <= 3'd3;
        else if (leg_code == 3'd1)     prop_leg <= 3'd5;
        else                           prop_leg <= 3'd7;

    // Output divider
    // out_d toggles once every O / 2 cycles, so the output duty cycle is 50 %.
    logic [3:0] out_half;
    logic [3:0] out_count;
    logic       out_last;

    assign out_half = div_o == 4'd0 ? 4'd1 : div_o;

    always_ff @(posedge vco_clk or negedge vco_rst_n)
        if (!vco_rst_n) begin
            out_count <= 4'd1;
            out_last  <= 1'b0;
            out_d     <= 1'b0;
        end else begin
            if (out_last) begin
                out_count <= out_half - 4'd1;
                out_last  <= out_half == 4'd1;
            end else begin
                out_count <= out_count - 4'd1;
                out_last  <= out_count == 4'd1;
            end
            out_d <= out_d ^ out_last;
        end

endmodule
