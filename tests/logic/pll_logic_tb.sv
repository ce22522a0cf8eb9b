// Self-checking testbench of pll_logic with the kit's functional cell models.
`timescale 1ns / 1ps

module pll_logic_tb;

    localparam real REF_HALF = 20.0;
    localparam real VCO_HALF = 1.6667;

    logic       ref_clk = 1'b0;
    logic       vco_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] div_i = 3'd0;
    logic [5:0] div_b = 6'd12;
    logic [3:0] div_o = 4'd1;
    logic       fref;
    logic       ffb;
    logic       clkout_q;
    logic       hold;
    logic       boost;
    logic [2:0] prop_leg;

    int failures = 0;
    bit verbose = 1'b1;

    pll_logic dut (.*);

    always #(REF_HALF) ref_clk = ~ref_clk;
    always #(VCO_HALF) vco_clk = ~vco_clk;

    // Edge counters
    int vco_edges = 0;
    int ref_edges = 0;
    int vco_high_edges = 0;

    always @(posedge vco_clk) vco_edges++;
    always @(posedge ref_clk) ref_edges++;
    always @(posedge vco_clk) if (clkout_q) vco_high_edges++;

    // Period of the last pulse of each output, in input clock cycles
    int ffb_last = -1,  ffb_period = 0,  ffb_pulses = 0;
    int fref_last = -1, fref_period = 0, fref_pulses = 0;
    int out_last = -1,  out_period = 0,  out_high = 0, out_pulses = 0, out_high_start = 0;
    realtime ffb_rise;
    realtime vco_rise;

    always @(posedge vco_clk) vco_rise = $realtime;

    int ffb_history[$];

    always @(posedge ffb) begin
        if (ffb_last >= 0) begin
            ffb_period = vco_edges - ffb_last;
            ffb_history.push_back(ffb_period);
        end
        ffb_last = vco_edges;
        ffb_pulses++;
        ffb_rise = $realtime;
        if ($realtime - vco_rise > 0.01) begin
            $display("FAIL ffb rose %0.3f ns after vco_clk", $realtime - vco_rise);
            failures++;
        end
    end

    always @(negedge ffb)
        if ($realtime - ffb_rise > VCO_HALF + 0.01 || $realtime - ffb_rise < VCO_HALF - 0.01) begin
            $display("FAIL ffb pulse is %0.3f ns wide", $realtime - ffb_rise);
            failures++;
        end

    always @(posedge fref) begin
        if (fref_last >= 0) fref_period = ref_edges - fref_last;
        fref_last = ref_edges;
        fref_pulses++;
    end

    always @(posedge clkout_q) begin
        if (out_last >= 0) begin
            out_period = vco_edges - out_last;
            out_high = vco_high_edges - out_high_start;
        end
        out_last = vco_edges;
        out_high_start = vco_high_edges;
        out_pulses++;
    end

    task automatic expect_int(string name, int value, int wanted);
        if (value !== wanted) begin
            $display("FAIL %s = %0d, expected %0d", name, value, wanted);
            failures++;
        end
    endtask

    // Check a few steady periods of every output
    task automatic check_periods(string label, int i, int b, int o);
        int ffb_seen, fref_seen, out_seen;

        repeat (2 * 64 * 30) @(posedge vco_clk);
        ffb_seen = ffb_pulses;
        fref_seen = fref_pulses;
        out_seen = out_pulses;
        repeat (5) begin
            repeat (b) @(posedge vco_clk);
            #0.1;
            expect_int({label, " ffb period"}, ffb_period, b);
        end
        @(posedge clkout_q);
        #0.1;
        expect_int({label, " clkout_q period"}, out_period, o);
        expect_int({label, " clkout_q high cycles"}, out_high, o / 2);
        @(posedge fref);
        #0.1;
        expect_int({label, " fref period"}, fref_period, i);
        if (ffb_pulses == ffb_seen || fref_pulses == fref_seen || out_pulses == out_seen) begin
            $display("FAIL %s: an output stopped", label);
            failures++;
        end
        if (verbose) $display("%-14s I = %0d B = %2d O = %2d: fref %0d, ffb %0d, clkout_q %0d (high %0d)",
                 label, i, b, o, fref_period, ffb_period, out_period, out_high);
    endtask

    task automatic run_case(string label, int code_i, int code_b, int code_o, int i, int b, int o);
        logic boost_then;

        rst_n = 1'b0;
        div_i = code_i[2:0];
        div_b = code_b[5:0];
        div_o = code_o[3:0];
        ffb_last = -1;
        fref_last = -1;
        out_last = -1;
        #(7 * REF_HALF + 3.1);
        if (hold !== 1'b1 || boost !== 1'b0) begin
            $display("FAIL %s: hold is %b and boost %b in reset", label, hold, boost);
            failures++;
        end
        rst_n = 1'b1;
        check_periods(label, i, b, o);
        if (hold !== 1'b0) begin
            $display("FAIL %s: hold is %b after reset", label, hold);
            failures++;
        end
        @(posedge ref_clk);
        boost_then = boost;
        #0.1;
        if (prop_leg !== expected_leg(b, boost_then)) begin
            $display("FAIL %s: prop_leg is %b for B = %0d with boost %b, expected %0d", label, prop_leg, b,
                     boost_then, expected_leg(b, boost_then));
            failures++;
        end
    endtask

    // Proportional legs
    // The pump carries 3 + prop_leg quarters of its B = 12 current, the first quarter
    // step at or above sqrt(B / 12), within 3 to 7 quarters, and twice that (at most
    // ten) while boost is high.
    function automatic logic [2:0] expected_leg(int b, logic boosted);
        int quarters = int'($ceil(4.0 * $sqrt(b / 12.0) - 1e-9));
        if (quarters < 3) quarters = 3;
        if (quarters > 7) quarters = 7;
        if (boosted) quarters = quarters * 2 > 10 ? 10 : quarters * 2;
        return 3'(quarters - 3);
    endfunction

    // Boost
    // With the VCO at 12 times REF every comparison period holds one ffb edge, so boost
    // falls within a few periods of the release. B = 13 slips one edge in 13.
    task automatic wait_boost(string label, logic level, int limit);
        int periods = 0;

        while (boost !== level && periods < limit) begin
            @(posedge ref_clk);
            periods++;
        end
        if (boost !== level) begin
            $display("FAIL %s: boost is %b %0d REF cycles on", label, boost, limit);
            failures++;
        end else if (verbose) begin
            $display("%-14s boost %b after %0d REF cycles", label, level, periods);
        end
    endtask

    task automatic boost_sequence;
        rst_n = 1'b0;
        div_i = 3'd0;
        div_b = 6'd12;
        div_o = 4'd1;
        #(7 * REF_HALF + 3.1);
        rst_n = 1'b1;
        wait (hold === 1'b0);
        #0.1;
        if (boost !== 1'b1) begin
            $display("FAIL boost is %b at the release of hold", boost);
            failures++;
        end
        wait_boost("boost release", 1'b0, 12);
        div_b = 6'd13;
        wait_boost("boost on slip", 1'b1, 20);
        div_b = 6'd12;
        wait_boost("boost again", 1'b0, 20);
    endtask

    initial begin
        int old_b;

        // Reset and hold
        #0.5 rst_n = 1'b0;
        #1;
        if (hold !== 1'b1 || fref !== 1'b0 || ffb !== 1'b0) begin
            $display("FAIL outputs in reset: hold %b fref %b ffb %b", hold, fref, ffb);
            failures++;
        end

        // Divider settings
        run_case("nominal", 0, 12, 1, 1, 12, 2);
        run_case("odd", 2, 5, 3, 3, 5, 6);
        run_case("illegal B", 0, 2, 0, 1, 4, 2);
        run_case("B code 0", 7, 0, 15, 8, 4, 30);
        run_case("largest B", 1, 63, 2, 2, 63, 4);
        run_case("smallest B", 0, 4, 1, 1, 4, 2);

        // Every code
        verbose = 1'b0;
        for (int code = 0; code < 64; code++)
            run_case($sformatf("code %0d", code), code % 8, code, code % 16, code % 8 + 1,
                     code < 4 ? 4 : code, code % 16 == 0 ? 2 : 2 * (code % 16));

        verbose = 1'b1;

        // Change on the fly
        // The period in progress ends with the old B, and every later one has the new B.
        old_b = ffb_period;
        repeat (5) @(posedge vco_clk);
        #0.4;
        ffb_history.delete();
        div_b = 6'd33;
        div_i = 3'd4;
        div_o = 4'd5;
        repeat (3) @(posedge ffb);
        #0.1;
        if (ffb_history.size() != 3 || ffb_history[0] != old_b || ffb_history[1] != 33
            || ffb_history[2] != 33) begin
            $write("FAIL ffb periods after a change of B:");
            foreach (ffb_history[index]) $write(" %0d", ffb_history[index]);
            $display("");
            failures++;
        end
        check_periods("change", 5, 33, 10);

        boost_sequence();

        // Hold asserts with reset, without a clock edge
        @(posedge vco_clk);
        #0.3;
        rst_n = 1'b0;
        #0.1;
        if (hold !== 1'b1 || boost !== 1'b0) begin
            $display("FAIL hold (%b) or boost (%b) did not follow reset", hold, boost);
            failures++;
        end
        #(4 * REF_HALF);
        if (fref !== 1'b0 || ffb !== 1'b0 || $isunknown(clkout_q)) begin
            $display("FAIL outputs in reset: fref %b ffb %b clkout_q %b", fref, ffb, clkout_q);
            failures++;
        end

        if (failures != 0) $fatal(1, "FAILED with %0d errors", failures);
        $display("PASS");
        $finish;
    end

    initial begin
        #20ms;
        $display("FAIL timeout");
        $fatal(1);
    end

endmodule
