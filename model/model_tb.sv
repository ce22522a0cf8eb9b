// Lock from reset on the loop model, written as a waveform table for measure/lock.tcl.
`timescale 1ps / 1fs

module model_tb;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] div_i = 3'd0;
    logic [5:0] div_b = 6'd12;
    logic [3:0] div_o = 4'd1;
    real        vdda_ripple = 0.0;
    logic       clkout;
    real        vctrl;
    real        vbp;
    real        fvco;
    logic       fref;
    logic       ffb;
    logic       vco_clk;
    logic       hold;
    logic       boost;
    logic [2:0] prop_leg;

    pitro_model_top dut (.*);

    // Run settings
    string out_path = "model_lock.txt";
    real   release_s = 0.8e-6;
    real   stop_s = 5e-6;
    real   sample_s = 10e-9;
    real   ripple_mv = 0.0;
    real   ripple_hz = 0.0;
    real   ripple_step_s;
    real   fref_hz;
    real   ref_start_s = 5.1e-9;
    real   vdd_v;
    int    code;
    int    out_file;
    bit    writing = 1'b0;
    logic [3:0] shown;

    function automatic real level(logic bit_value);
        return bit_value ? vdd_v : 0.0;
    endfunction

    task automatic write_row(logic [3:0] bits);
        if (writing)
            $fdisplay(out_file, "%.12e %.4f %.4f %.4f %.4f %.6f %.6f", $realtime * 1e-12,
                      level(bits[3]), level(bits[2]), level(bits[1]), level(bits[0]), vctrl, vbp);
    endtask

    function automatic real positive_plusarg(string name, real fallback);
        real value;
        value = fallback;
        if ($value$plusargs({name, "=%f"}, value) && !(value > 0.0))
            $fatal(1, "model_tb: +%s must be positive", name);
        return value;
    endfunction

    initial begin
        wait (dut.loop.loaded);
        vdd_v = dut.loop.named("vdd_v");
        fref_hz = positive_plusarg("fref_hz", dut.loop.named("fref_hz"));
        release_s = positive_plusarg("release", release_s);
        stop_s = positive_plusarg("stop", stop_s);
        sample_s = positive_plusarg("sample", sample_s);
        ref_start_s = positive_plusarg("ref_start", ref_start_s);
        void'($value$plusargs("ripple_mv=%f", ripple_mv));
        void'($value$plusargs("ripple_hz=%f", ripple_hz));
        ripple_step_s = positive_plusarg("ripple_step", ripple_hz > 0.0 ? 1.0 / (400.0 * ripple_hz) : 1e-9);
        void'($value$plusargs("out=%s", out_path));
        if ($value$plusargs("div_i=%d", code)) div_i = code;
        if ($value$plusargs("div_b=%d", code)) div_b = code;
        if ($value$plusargs("div_o=%d", code)) div_o = code;
        if (stop_s <= release_s) $fatal(1, "model_tb: +stop must come after +release");
        if (ripple_mv != 0.0 && !(ripple_hz > 0.0)) $fatal(1, "model_tb: +ripple_mv needs a positive +ripple_hz");
        $display("model_fout_hz = %.6e", fref_hz / (div_i + 1) * (div_b < 4 ? 4 : div_b) / (div_o == 0 ? 2 : 2 * div_o));

        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "model_tb: cannot write %s", out_path);
        $fdisplay(out_file, "# loop model, %s, vdd %g V, Fref %g Hz, codes div_i %0d div_b %0d div_o %0d, ripple %g mV at %g Hz",
                  dut.loop.corner, vdd_v, fref_hz, div_i, div_b, div_o, ripple_mv, ripple_hz);
        $fdisplay(out_file, "time fref ffb clkout vcoclk vctrl vbp");

        #(release_s * 1e12 - $realtime) rst_n = 1'b1;
    end

    // Reset from 1 ps, so that every flop sees the falling edge
    initial begin
        #1 rst_n = 1'b0;
    end

    // Reference, by default with its first rising edge at 5.1 ns as in the transistor bench
    initial begin
        real first_ps, half_ps;
        longint edge_count;
        wait (dut.loop.loaded);
        #0;
        first_ps = ref_start_s * 1e12;
        half_ps = 0.5e12 / fref_hz;
        edge_count = 0;
        forever begin
            #(first_ps + edge_count * half_ps - $realtime);
            ref_clk = ~ref_clk;
            edge_count++;
        end
    end

    // Ripple on VDDA
    initial begin
        wait (dut.loop.loaded);
        #0;
        if (ripple_mv != 0.0)
            forever begin
                vdda_ripple = 1e-3 * ripple_mv * $sin(2.0 * 3.14159265358979 * ripple_hz * $realtime * 1e-12);
                #(ripple_step_s * 1e12);
            end
    end

    // Boost after release: how often it rose and when it fell for the last time
    int  boost_starts = 0;
    real boost_off_s = -1.0;

    always @(posedge boost) boost_starts++;
    always @(negedge boost) if (rst_n === 1'b1) boost_off_s = $realtime * 1e-12;

    // Table
    // Each logic edge is written twice, before and 1 fs after, so that an interpolated
    // crossing falls on the edge. Rows start once every logic column is known.
    always @(fref or ffb or clkout or vco_clk) if (writing) begin
        write_row(shown);
        #0.001;
        if ((^{fref, ffb, clkout, vco_clk}) === 1'bx) $fatal(1, "model_tb: unknown logic level at %t", $realtime);
        shown = {fref, ffb, clkout, vco_clk};
        write_row(shown);
    end

    initial begin
        wait (out_file != 0);
        while ((^{fref, ffb, clkout, vco_clk}) === 1'bx) @(fref or ffb or clkout or vco_clk);
        shown = {fref, ffb, clkout, vco_clk};
        writing = 1'b1;
        write_row(shown);
        forever begin
            #(sample_s * 1e12);
            write_row(shown);
        end
    end

    initial begin
        wait (out_file != 0);
        #(stop_s * 1e12 - $realtime);
        write_row(shown);
        writing = 1'b0;
        $fclose(out_file);
        $display("model_edge_error_fs = %.3f", dut.loop.worst_edge_error_s * 1e15);
        $display("model_vctrl_end_v = %.4f", vctrl);
        $display("model_fvco_end_mhz = %.4f", fvco * 1e-6);
        $display("model_boost_starts = %0d", boost_starts);
        $display("model_prop_leg = %0d", prop_leg);
        if (boost === 1'b0 && boost_off_s >= 0.0)
            $display("model_boost_off_us = %.4f", (boost_off_s - release_s) * 1e6);
        $finish;
    end

endmodule
