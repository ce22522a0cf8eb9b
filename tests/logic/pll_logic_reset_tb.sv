// Reset test of pll_logic: no output may stay unknown once reset has acted.
`timescale 1ns / 1ps

// One power-up: every flop starts unknown, rst_n goes from unknown to low, the clocks
// run or the VCO clock waits, reset is released, and the logic runs for a while.
// rst_n starts unknown because an asynchronous reset acts in RTL only on an edge,
// which a reset held low from time zero never gives.
module pll_logic_reset_case #(
    parameter string NAME = "running",
    parameter real RESET_AT = 3.3,
    parameter int RESET_REF_CYCLES = 6,
    parameter bit VCO_WAITS = 1'b0,
    parameter bit VCO_WAIT_LEVEL = 1'b0,
    parameter real VCO_START = 0.0,
    parameter bit REASSERT = 1'b0,
    parameter int CODE_I = 0,
    parameter int CODE_B = 12,
    parameter int CODE_O = 1
) (
    output int  unknown_outputs,
    output bit  done,
    output int  failures
);

    localparam real REF_HALF = 10.0;
    localparam real VCO_HALF = 0.8333;
    localparam real SETTLE = 0.05;
    localparam int RUN_REF_CYCLES = 40;

    logic       ref_clk = 1'b0;
    logic       vco_clk = VCO_WAIT_LEVEL;
    logic       rst_n = 1'bx;
    logic [2:0] div_i = CODE_I[2:0];
    logic [5:0] div_b = CODE_B[5:0];
    logic [3:0] div_o = CODE_O[3:0];
    logic       fref;
    logic       ffb;
    logic       clkout_q;
    logic       hold;
    logic       boost;
    logic [2:0] prop_leg;

    pll_logic dut (.*);

    // Clocks
    always #(REF_HALF) ref_clk = ~ref_clk;

    initial begin
        if (VCO_WAITS) #(VCO_START);
        forever #(VCO_HALF) vco_clk = ~vco_clk;
    end

    // Edges since reset was first asserted
    bit asserted = 1'b0;
    int ref_rises = 0;
    int ref_falls = 0;
    int vco_rises = 0;
    int vco_falls = 0;

    always @(posedge ref_clk) if (asserted) ref_rises++;
    always @(negedge ref_clk) if (asserted) ref_falls++;
    always @(posedge vco_clk) if (asserted) vco_rises++;
    always @(negedge vco_clk) if (asserted) vco_falls++;

    // Windows in which an output may still be unknown
    // The clock gates' latches open only while their clock is low, so fref and ffb may
    // keep an unknown power-up value until the first falling edge of their clock.
    // out_flop has no reset and loads the reset out_d on the first rising vco_clk edge.
    // Every window closes after one edge, and the final check ignores them.
    function automatic bit allowed(int output_index, bit final_check);
        if (final_check) return 1'b0;
        case (output_index)
            0: return ref_falls < 1;
            1: return vco_falls < 1;
            2: return vco_rises < 1;
            default: return 1'b0;
        endcase
    endfunction

    // Checks
    localparam int OUTPUTS = 8;

    bit found[OUTPUTS];
    logic found_value[OUTPUTS];
    realtime found_at[OUTPUTS];
    string found_where[OUTPUTS];

    function automatic string output_name(int output_index);
        case (output_index)
            0: return "fref";
            1: return "ffb";
            2: return "clkout_q";
            3: return "hold";
            4: return "boost";
            default: return $sformatf("prop_leg[%0d]", output_index - 5);
        endcase
    endfunction

    function automatic logic output_value(int output_index);
        case (output_index)
            0: return fref;
            1: return ffb;
            2: return clkout_q;
            3: return hold;
            4: return boost;
            default: return prop_leg[output_index - 5];
        endcase
    endfunction

    // Icarus gives $isunknown of a function call as 1 whatever the value, so the value
    // goes through a variable first.
    task automatic check(string where, bit final_check = 1'b0);
        logic value;
        for (int index = 0; index < OUTPUTS; index++) begin
            value = output_value(index);
            if ($isunknown(value) && !allowed(index, final_check) && !found[index]) begin
                found[index] = 1'b1;
                found_value[index] = value;
                found_at[index] = $realtime;
                found_where[index] = where;
                unknown_outputs++;
            end
        end
    endtask

    // Check points: 50 ps after every clock edge from reset on
    always @(ref_clk) if (asserted) begin
        #(SETTLE);
        check($sformatf("ref_clk edge %0d", ref_rises + ref_falls));
    end

    always @(vco_clk) if (asserted) begin
        #(SETTLE);
        check($sformatf("vco_clk edge %0d", vco_rises + vco_falls));
    end

    // Activity after release, for the liveness check
    int fref_pulses = 0;
    int ffb_pulses = 0;
    int clkout_rises = 0;
    bit running = 1'b0;

    always @(posedge fref) if (running) fref_pulses++;
    always @(posedge ffb) if (running) ffb_pulses++;
    always @(posedge clkout_q) if (running) clkout_rises++;

    task automatic expect_reset_hold(string where);
        #(SETTLE);
        check(where);
        if (hold !== 1'b1 && !found[3]) begin
            $display("FAIL %s: hold is %b %s", NAME, hold, where);
            failures++;
        end
        if (boost !== 1'b0 && !found[4]) begin
            $display("FAIL %s: boost is %b %s", NAME, boost, where);
            failures++;
        end
    endtask

    task automatic release_and_run(string label);
        #(RESET_REF_CYCLES * 2 * REF_HALF);
        expect_reset_hold({"at the end of ", label});
        rst_n = 1'b1;
        #(SETTLE);
        check({"at the release of ", label});
        running = 1'b1;
        #(RUN_REF_CYCLES * 2 * REF_HALF);
    endtask

    task automatic expect_activity(string output_name, int index, int count, int least);
        if (count < least && !found[index]) begin
            $display("FAIL %s: %s pulsed %0d times after release, expected at least %0d",
                     NAME, output_name, count, least);
            failures++;
        end
    endtask

    initial begin
        unknown_outputs = 0;
        failures = 0;
        foreach (found[index]) found[index] = 1'b0;
        done = 1'b0;

        // Power-up, then reset
        #(RESET_AT);
        rst_n = 1'b0;
        asserted = 1'b1;
        expect_reset_hold("just after reset asserted");
        release_and_run("the first reset");

        // Reset again from a running state, at another phase of both clocks
        if (REASSERT) begin
            #(0.37);
            running = 1'b0;
            rst_n = 1'b0;
            expect_reset_hold("just after reset asserted again");
            release_and_run("the second reset");
        end

        // Final check and liveness
        check("at the end", 1'b1);
        if (hold !== 1'b0 && !found[3]) begin
            $display("FAIL %s: hold is %b at the end", NAME, hold);
            failures++;
        end
        expect_activity("fref", 0, fref_pulses, RUN_REF_CYCLES / (CODE_I + 1) / 2);
        expect_activity("ffb", 1, ffb_pulses, 10);
        expect_activity("clkout_q", 2, clkout_rises, 10);
        done = 1'b1;
    end

    function automatic void list_unknown();
        for (int index = 0; index < OUTPUTS; index++)
            if (found[index])
                $display("unknown output: case %s, %s is %b at %0.3f ns (%s)", NAME,
                         output_name(index), found_value[index], found_at[index], found_where[index]);
    endfunction

endmodule

module pll_logic_reset_tb;

    localparam int CASES = 5;

    int unknown[CASES];
    bit done[CASES];
    int failures[CASES];

    // Cases
    // The ring starts some time after power-up, so vco_clk may wait at either level while
    // reset is asserted, or start only after reset is released.
    pll_logic_reset_case #(.NAME("running"), .REASSERT(1'b1))
        running (.unknown_outputs(unknown[0]), .done(done[0]), .failures(failures[0]));

    pll_logic_reset_case #(.NAME("running_ref_high"), .RESET_AT(13.7), .CODE_I(2), .CODE_B(13), .CODE_O(3),
                           .REASSERT(1'b1))
        running_ref_high (.unknown_outputs(unknown[1]), .done(done[1]), .failures(failures[1]));

    pll_logic_reset_case #(.NAME("vco_waits_low"), .VCO_WAITS(1'b1), .VCO_WAIT_LEVEL(1'b0), .VCO_START(60.0))
        vco_waits_low (.unknown_outputs(unknown[2]), .done(done[2]), .failures(failures[2]));

    pll_logic_reset_case #(.NAME("vco_waits_high"), .VCO_WAITS(1'b1), .VCO_WAIT_LEVEL(1'b1), .VCO_START(60.0),
                           .CODE_B(5), .CODE_O(3))
        vco_waits_high (.unknown_outputs(unknown[3]), .done(done[3]), .failures(failures[3]));

    pll_logic_reset_case #(.NAME("vco_after_release"), .VCO_WAITS(1'b1), .VCO_WAIT_LEVEL(1'b0), .VCO_START(165.0))
        vco_after_release (.unknown_outputs(unknown[4]), .done(done[4]), .failures(failures[4]));

    // Report once every case has finished
    initial begin
        int total_unknown;
        int total_failures;

        wait (done[0] && done[1] && done[2] && done[3] && done[4]);
        total_unknown = 0;
        total_failures = 0;
        for (int index = 0; index < CASES; index++) begin
            total_unknown += unknown[index];
            total_failures += failures[index];
        end
        running.list_unknown();
        running_ref_high.list_unknown();
        vco_waits_low.list_unknown();
        vco_waits_high.list_unknown();
        vco_after_release.list_unknown();
        if (total_failures != 0) $fatal(1, "FAILED with %0d errors", total_failures);
        $display("%0d cases finished", CASES);
        $display("unknown_outputs = %0d", total_unknown);
        $finish;
    end

    initial begin
        #20us;
        $fatal(1, "FAILED: timeout before every case finished");
    end

endmodule
