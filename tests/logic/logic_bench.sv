// Self-checking bench of the divider logic inside the loop model
`timescale 1ns / 1fs

module logic_bench;

    // Lock is a window of 8 comparison cycles with Fout within 0.1 % of (Fref / I) x B / O,
    // every ffb edge within 1 ns of its fref edge and no edge slipped. Every case must lock
    // within 160 comparison cycles and hold lock over the next 16.
    localparam int  WINDOW = 8;
    localparam int  LOCK_LIMIT = 160;
    localparam real FOUT_TOLERANCE = 1e-3;
    localparam real PHASE_TOLERANCE = 1.0;

    // Stimulus
    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] div_i = 3'd0;
    logic [5:0] div_b = 6'd12;
    logic [3:0] div_o = 4'd1;
    real        vdda_ripple = 0.0;

    wire        clkout;
    wire        fref;
    wire        ffb;
    wire        vco_clk;
    wire        hold;
    wire        boost;
    wire real   vctrl;
    wire real   vbp;
    wire real   fvco;

    pitro_model_top model (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .div_i       (div_i),
        .div_b       (div_b),
        .div_o       (div_o),
        .vdda_ripple (vdda_ripple),
        .clkout      (clkout),
        .vctrl       (vctrl),
        .vbp         (vbp),
        .fvco        (fvco),
        .fref        (fref),
        .ffb         (ffb),
        .vco_clk     (vco_clk),
        .hold        (hold),
        .boost       (boost)
    );

    // Reference clock
    // REF keeps its grid while stopped, so it returns in phase with the edges it missed.
    real ref_half = 20.0;
    bit  ref_run = 1'b1;

    always begin
        #(ref_half);
        if (ref_run) ref_clk = ~ref_clk;
    end

    // Operating point
    int  ratio_i = 1;
    int  ratio_b = 12;
    int  ratio_o = 2;
    real compare_period = 40.0;

    // Edge counters
    int vco_edges = 0;
    int ref_edges = 0;

    always @(posedge vco_clk) vco_edges++;
    always @(posedge ref_clk) ref_edges++;

    // Periods of fref in REF edges, of ffb in vco_clk edges, and half periods of clkout in
    // vco_clk edges, each from the first output edge after clear_records
    int fref_periods[$];
    int ffb_periods[$];
    int out_halves[$];
    int out_levels[$];
    int   fref_mark = -1;
    int   ffb_mark = -1;
    int   out_mark = -1;
    event recorded;

    always @(posedge fref) begin
        if (fref_mark >= 0) fref_periods.push_back(ref_edges - fref_mark);
        fref_mark = ref_edges;
        -> recorded;
    end

    always @(posedge ffb) begin
        if (ffb_mark >= 0) ffb_periods.push_back(vco_edges - ffb_mark);
        ffb_mark = vco_edges;
        -> recorded;
    end

    always @(clkout) begin
        if (out_mark >= 0 && clkout !== 1'bx) begin
            out_halves.push_back(vco_edges - out_mark);
            out_levels.push_back(!clkout);
        end
        out_mark = vco_edges;
        -> recorded;
    end

    task automatic clear_records;
        fref_periods.delete();
        ffb_periods.delete();
        out_halves.delete();
        out_levels.delete();
        fref_mark = -1;
        ffb_mark = -1;
        out_mark = -1;
    endtask

    // Output frequency and phase error
    // The phase error is taken at each ffb edge from the nearest fref edge, positive when
    // ffb lags.
    int      out_rises = 0;
    realtime out_rise_time = 0;
    int      ffb_rises = 0;
    realtime fref_time = 0;
    real     phase_worst = 0.0;

    always @(posedge clkout) begin
        out_rises++;
        out_rise_time = $realtime;
    end

    always @(posedge fref) fref_time = $realtime;

    always @(posedge ffb) begin
        real phase;

        ffb_rises++;
        phase = $realtime - fref_time;
        if (phase > compare_period / 2) phase -= compare_period;
        if (phase < 0) phase = -phase;
        if (phase > phase_worst) phase_worst = phase;
    end

    // Results
    int checks = 0;
    int failures = 0;

    task automatic check(bit ok, string name, string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // Icarus takes no queue as an argument, so records are named
    function automatic int entry(string record, int index);
        if (record == "fref") return fref_periods[index];
        if (record == "ffb") return ffb_periods[index];
        return out_halves[index];
    endfunction

    function automatic int entries(string record);
        if (record == "fref") return fref_periods.size();
        if (record == "ffb") return ffb_periods.size();
        return out_halves.size();
    endfunction

    function automatic string list_of(string record);
        string text = "";

        for (int index = 0; index < entries(record); index++) text = {text, $sformatf(" %0d", entry(record, index))};
        return text;
    endfunction

    function automatic real magnitude(real value);
        return value < 0 ? -value : value;
    endfunction

    task automatic ref_cycles(int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // Set the reference and the dividers by ratio. DIV_B codes below 4 are set after it.
    task automatic set_point(real fref_mhz, int i, int b, int o);
        ref_half = 500.0 / fref_mhz;
        ratio_i = i;
        ratio_b = b;
        ratio_o = o;
        compare_period = 2 * ref_half * i;
        div_i = i - 1;
        div_b = b;
        div_o = o / 2;
    endtask

    function automatic real fout_target();
        return 1e9 / compare_period * ratio_b / ratio_o;
    endfunction

    // Wait up to limit REF cycles for count entries in the chosen record
    task automatic collect(string record, int count, int limit);
        int start = ref_edges;

        while (entries(record) < count && ref_edges - start < limit) @(recorded or posedge ref_clk);
    endtask

    // Mean Fout between the last clkout rises before and after a number of comparison
    // cycles, with the worst phase error, the ffb edges and the mean VCO frequency
    task automatic measure(int cycles, output real fout, output real phase, output int feedback, output real vco_rate);
        int      rises_start = out_rises;
        realtime rise_start = out_rise_time;
        int      ffb_start = ffb_rises;
        int      vco_start = vco_edges;
        realtime time_start = $realtime;

        phase_worst = 0.0;
        ref_cycles(cycles * ratio_i);
        fout = out_rises - rises_start >= 2 ? (out_rises - rises_start) / (out_rise_time - rise_start) * 1e9 : 0.0;
        phase = phase_worst;
        feedback = ffb_rises - ffb_start;
        vco_rate = (vco_edges - vco_start) / ($realtime - time_start) * 1e9;
    endtask

    function automatic bit in_lock(real fout, real phase, int feedback, int cycles);
        return magnitude(fout / fout_target() - 1.0) <= FOUT_TOLERANCE && phase <= PHASE_TOLERANCE
               && feedback >= cycles - 1 && feedback <= cycles + 1;
    endfunction

    task automatic expect_lock(string name);
        real fout;
        real phase;
        int  feedback;
        real vco_rate;
        int  lock_cycles = -1;

        for (int cycles = WINDOW; cycles <= LOCK_LIMIT; cycles += WINDOW) begin
            measure(WINDOW, fout, phase, feedback, vco_rate);
            if (in_lock(fout, phase, feedback, WINDOW)) begin
                lock_cycles = cycles;
                break;
            end
        end
        check(lock_cycles > 0, {name, " lock"},
              $sformatf("after %0d cycles Fout %0.4f MHz, expected %0.4f MHz, phase error up to %0.3f ns, %0d ffb edges in %0d cycles, VCO at %0.1f MHz",
                        LOCK_LIMIT, fout * 1e-6, fout_target() * 1e-6, phase, feedback, WINDOW, vco_rate * 1e-6));
        if (lock_cycles < 0) return;

        measure(2 * WINDOW, fout, phase, feedback, vco_rate);
        check(in_lock(fout, phase, feedback, 2 * WINDOW), {name, " stays locked"},
              $sformatf("Fout %0.4f MHz, expected %0.4f MHz, phase error up to %0.3f ns, %0d ffb edges in %0d cycles",
                        fout * 1e-6, fout_target() * 1e-6, phase, feedback, 2 * WINDOW));
        expect_quiet_boost(name);
        $display("note %s: locked within %0d cycles, then Fout %0.4f MHz (%+0.1f ppm), phase error up to %0.1f ps, VCO at %0.2f MHz, vctrl %0.3f V",
                 name, lock_cycles, fout * 1e-6, (fout / fout_target() - 1.0) * 1e6, phase * 1e3, vco_rate * 1e-6, vctrl);
    endtask

    // Reset
    // A pulse already latched in a clock gate is completed when reset asserts, so output
    // edges are counted from 50 ns into reset.
    int fref_rises = 0;
    bit in_reset = 1'b0;
    bit hold_dropped = 1'b0;

    always @(posedge fref) fref_rises++;
    always @(hold) if (in_reset && hold !== 1'b1) hold_dropped = 1'b1;

    // Boost
    // The logic samples its feedback count on every falling REF edge when I = 1, and the
    // count steps on the VCO edge before each ffb edge. The bench rebuilds those windows
    // from the edges it sees and judges boost only while I = 1. A window is known one REF
    // period after it ends, once any late ffb edge has come, and the logic acts on it two
    // falling edges after it ends, through its synchroniser. A REF cycle without an fref
    // pulse (I still above 1) restarts the windows. The count has two bits, so a window
    // of 5 or 9 edges reads as clean, which only a stopped REF can give.
    int boost_clean;

    initial boost_clean = model.divider_logic.dividers.BOOST_CLEAN;

    bit      boost_in_reset = 1'b0;
    int      boost_rises = 0;
    int      boost_falls_judged = 0;
    string   boost_late = "";
    string   boost_early = "";
    realtime vco_edge_last = 0;
    realtime vco_edge_before = 0;
    realtime count_steps[$];
    realtime window_ends[$];
    bit      window_clean[$];
    int      slip_wait = -1;
    bit      fref_this_cycle = 1'b0;

    always @(posedge fref) fref_this_cycle = 1'b1;

    always @(posedge boost) begin
        boost_rises++;
        if (in_reset) boost_in_reset = 1'b1;
    end

    always @(posedge vco_clk) begin
        vco_edge_before = vco_edge_last;
        vco_edge_last = $realtime;
    end

    always @(posedge ffb) count_steps.push_back(vco_edge_last == $realtime ? vco_edge_before : vco_edge_last);

    always @(negedge ref_clk) begin
        int steps;

        if (ratio_i != 1 || !fref_this_cycle || hold !== 1'b0 || in_reset) begin
            window_ends.delete();
            window_clean.delete();
            slip_wait = -1;
        end
        fref_this_cycle = 1'b0;
        window_ends.push_back($realtime);
        if (window_ends.size() >= 3) begin
            steps = 0;
            foreach (count_steps[index])
                if (count_steps[index] >= window_ends[window_ends.size() - 3]
                    && count_steps[index] < window_ends[window_ends.size() - 2]) steps++;
            window_clean.push_back(steps % 4 == 1);
            if (steps % 4 != 1 && slip_wait < 0) slip_wait = 0;
        end
        while (count_steps.size() > 0 && window_ends.size() >= 2 && count_steps[0] < window_ends[window_ends.size() - 2])
            void'(count_steps.pop_front());
        if (slip_wait >= 0) begin
            if (boost === 1'b1) begin
                slip_wait = -1;
            end else if (++slip_wait > 2 && boost_late == "") begin
                boost_late = $sformatf("boost stayed low two windows after a slip, at %0.3f ns (Fref %0.1f MHz, I %0d, B %0d)", $realtime, 500.0 / ref_half, ratio_i, ratio_b);
                slip_wait = -1;
            end
        end
    end

    // The last window is one the logic has not acted on yet
    always @(negedge boost) if (rst_n === 1'b1 && hold === 1'b0 && window_clean.size() > boost_clean) begin
        int clean_windows = 0;

        boost_falls_judged++;
        for (int index = window_clean.size() - 2; index >= 0 && window_clean[index]; index--) clean_windows++;
        if (clean_windows < boost_clean && boost_early == "")
            boost_early = $sformatf("boost fell at %0.3f ns after %0d clean windows, expected at least %0d",
                                    $realtime, clean_windows, boost_clean);
    end

    // In lock boost is low and stays low
    task automatic expect_quiet_boost(string name);
        int rises_start = boost_rises;
        bit toggled = 1'b0;
        bit low_at_start = boost === 1'b0;

        fork
            begin
                @(boost);
                toggled = 1'b1;
            end
            ref_cycles(2 * WINDOW * ratio_i);
        join_any
        disable fork;
        check(low_at_start && !toggled, {name, " boost quiet in lock"},
              $sformatf("boost was %b 16 comparison cycles after lock and %0s over the next %0d", low_at_start ? 1'b0 : boost,
                        toggled ? "toggled" : "held", 2 * WINDOW));
    endtask

    task automatic reset_loop(string name, int cycles_low, bit judge);
        int      fref_start;
        int      ffb_start;
        int      out_start;
        int      vco_start;
        realtime time_start;
        real     vctrl_start;
        real     vbp_start;
        real     fvco_reset;
        int      release_cycles = -1;

        rst_n = 1'b0;
        #1;
        if (judge) check(hold === 1'b1 && boost === 1'b0, {name, " hold asserts"},
                         $sformatf("hold is %b and boost %b 1 ns into reset", hold, boost));
        in_reset = 1'b1;
        hold_dropped = 1'b0;
        boost_in_reset = 1'b0;
        #49;
        fref_start = fref_rises;
        ffb_start = ffb_rises;
        out_start = out_rises;

        ref_cycles(cycles_low / 2);
        vctrl_start = vctrl;
        vbp_start = vbp;
        vco_start = vco_edges;
        time_start = $realtime;
        ref_cycles(cycles_low - cycles_low / 2);
        fvco_reset = (vco_edges - vco_start) / ($realtime - time_start) * 1e9;
        in_reset = 1'b0;

        if (judge) begin
            check(hold === 1'b1 && !hold_dropped, {name, " hold stays high"},
                  $sformatf("hold is %b at the end of reset and %0s during it", hold, hold_dropped ? "fell" : "stayed high"));
            check(boost === 1'b0 && !boost_in_reset, {name, " boost stays low"},
                  $sformatf("boost is %b at the end of reset and %0s during it", boost, boost_in_reset ? "rose" : "stayed low"));
            check(fref_rises == fref_start, {name, " fref stops"},
                  $sformatf("%0d fref rises after 50 ns of reset", fref_rises - fref_start));
            check(ffb_rises == ffb_start, {name, " ffb stops"},
                  $sformatf("%0d ffb rises after 50 ns of reset", ffb_rises - ffb_start));
            check(out_rises == out_start, {name, " clkout stops"},
                  $sformatf("%0d clkout rises after 50 ns of reset", out_rises - out_start));
            check(fvco_reset > 0 && fvco_reset < 200e6, {name, " VCO preset"},
                  $sformatf("the VCO runs at %0.1f MHz in the second half of reset, expected below 200 MHz and above zero",
                            fvco_reset * 1e-6));
            check(magnitude(vctrl - vctrl_start) < 0.01 && magnitude(vbp - vbp_start) < 0.01, {name, " loop held"},
                  $sformatf("in the second half of reset vctrl moved from %0.4f to %0.4f V and vbp from %0.4f to %0.4f V",
                            vctrl_start, vctrl, vbp_start, vbp));
            $display("note %s: in reset the VCO ran at %0.1f MHz, vctrl %0.4f V, vbp %0.4f V", name, fvco_reset * 1e-6, vctrl, vbp);
        end

        rst_n = 1'b1;
        for (int cycle = 1; cycle <= 8; cycle++) begin
            @(posedge ref_clk);
            #1;
            if (hold === 1'b0) begin
                release_cycles = cycle;
                break;
            end
        end
        check(release_cycles > 0, {name, " hold releases"}, $sformatf("hold is %b 8 REF cycles after reset", hold));
        if (judge) check(boost === 1'b1, {name, " boost at release"}, $sformatf("boost is %b as hold falls", boost));
        if (judge) $display("note %s: hold low %0d REF cycles after rst_n rose", name, release_cycles);
    endtask

    // Divider codes
    // Three periods of one divider output are checked after each change of its code. The
    // period in progress at the change and the one after it are skipped, because a change
    // that comes between the reload and the output edge takes effect one period later.
    task automatic expect_periods(string record, string name, int expected, int limit);
        int      wanted = record == "out" ? 7 : 4;
        int      vco_start = vco_edges;
        realtime time_start = $realtime;
        bit      period_ok = 1'b1;
        bit      duty_ok = 1'b1;
        string   first_level = "low";

        clear_records();
        collect(record, wanted, limit);
        if (entries(record) < wanted) begin
            check(1'b0, name, $sformatf("only %0d output edges in %0d REF cycles, fvco %0.1f MHz",
                                        entries(record) + 1, limit, fvco * 1e-6));
            return;
        end

        if (record == "out") begin
            if (out_levels[0]) first_level = "high";
            for (int index = 1; index < wanted; index += 2)
                if (out_halves[index] + out_halves[index + 1] != expected) period_ok = 1'b0;
            for (int index = 1; index < wanted; index++)
                if (out_levels[index] && out_halves[index] != expected / 2) duty_ok = 1'b0;
            check(period_ok, {name, " period"}, $sformatf("clkout half periods of%s vco_clk edges, the first %s, expected O of %0d",
                                                           list_of(record), first_level, expected));
            check(duty_ok, {name, " duty"}, $sformatf("clkout half periods of%s vco_clk edges, the first %s, expected %0d high",
                                                       list_of(record), first_level, expected / 2));
        end else begin
            for (int index = 1; index < wanted; index++)
                if (entry(record, index) != expected) period_ok = 1'b0;
            check(period_ok, {name, " ratio"}, $sformatf("%s periods of%s %s edges, expected %0d", record, list_of(record),
                                                          record == "fref" ? "REF" : "vco_clk", expected));
        end
        $display("note %s:%s, VCO at %0.1f MHz", name, list_of(record), (vco_edges - vco_start) / ($realtime - time_start) * 1e3);
    endtask

    // A code changes a quarter VCO period after a vco_clk edge, or half a REF high phase
    // after a REF edge, so that no flop samples the pins in the same time step. The wait is
    // bounded because the VCO may have stopped.
    task automatic clear_of_vco_edge;
        fork
            @(posedge vco_clk);
            #100;
        join_any
        disable fork;
        #(fvco > 1e6 ? 0.25e9 / fvco : 1.0);
    endtask

    task automatic clear_of_ref_edge;
        @(posedge ref_clk);
        #(ref_half / 2);
    endtask

    // The loop stays closed through every sweep. Each count is in edges of the clock that
    // the divider counts, so it is exact whether or not the loop has settled after a step.
    task automatic sweep_codes;
        int   expected;
        real  fcmp;
        logic boosted;

        // DIV_O at the nominal point
        for (int code = 0; code < 16; code++) begin
            expected = code == 0 ? 2 : 2 * code;
            clear_of_vco_edge();
            ratio_o = expected;
            div_o = code;
            expect_periods("out", $sformatf("DIV_O code %0d", code), expected, 40);
        end

        // DIV_I with REF at 48 MHz and B = 6 I, so the VCO stays at 288 MHz. I of 6 to 8
        // puts the comparison below 10 MHz.
        for (int code = 0; code < 8; code++) begin
            clear_of_ref_edge();
            set_point(48.0, code + 1, 6 * (code + 1), 2);
            expect_periods("fref", $sformatf("DIV_I code %0d", code), code + 1, 8 * (code + 1));
        end

        // DIV_B with the comparison at 270 MHz / B within 10 to 50 MHz. Above B = 34 the point
        // lies beyond 340 MHz, outside the legal region.
        for (int code = 0; code < 64; code++) begin
            expected = code < 4 ? 4 : code;
            fcmp = 270.0 / expected;
            if (fcmp > 50.0) fcmp = 50.0;
            if (fcmp < 10.0) fcmp = 10.0;
            clear_of_vco_edge();
            set_point(fcmp, 1, expected, 2);
            div_b = code;
            expect_periods("ffb", $sformatf("DIV_B code %0d", code), expected, 16);
            @(posedge ref_clk);
            boosted = boost;
            #1;
            check(model.prop_leg === leg_for(expected, boosted), $sformatf("prop_leg at DIV_B code %0d", code),
                  $sformatf("prop_leg is %b with boost %b, expected %0d", model.prop_leg, boosted, leg_for(expected, boosted)));
        end
    endtask

    // Proportional legs: 3 + prop_leg quarters of the B = 12 current, the first quarter
    // step at or above sqrt(B / 12) within 3 to 7, doubled to at most 10 under boost
    function automatic logic [2:0] leg_for(int b, logic boosted);
        int quarters = int'($ceil(4.0 * $sqrt(b / 12.0) - 1e-9));
        quarters = quarters < 3 ? 3 : (quarters > 7 ? 7 : quarters);
        if (boosted) quarters = quarters * 2 > 10 ? 10 : quarters * 2;
        return 3'(quarters - 3);
    endfunction

    // Change points
    // A divider is switched back and forth between two ratios, with the change in each
    // cycle of the period in turn (of the half period for O). A change that comes after the
    // divider's reload takes effect one period later. div_fb reloads one VCO cycle before
    // its ffb edge, and clkout follows its counter by one VCO cycle, so for B and O that is
    // a change in the last VCO cycle. div_ref reloads at the fref edge itself.
    int change_first;
    int change_second;

    function automatic int ratio_of(string record);
        if (record == "fref") return ratio_i;
        if (record == "ffb") return ratio_b;
        return ratio_o;
    endfunction

    task automatic set_ratio(string record, int value);
        if (record == "fref") begin
            ratio_i = value;
            compare_period = 2 * ref_half * value;
            div_i = value - 1;
        end else if (record == "ffb") begin
            ratio_b = value;
            div_b = value;
        end else begin
            ratio_o = value;
            div_o = value / 2;
        end
    endtask

    task automatic change_at(string record, int cycle);
        int    old_ratio = ratio_of(record);
        int    new_ratio;
        int    unit = record == "out" ? 2 : 1;
        int    span = old_ratio / unit;
        int    changed;
        int    expected;
        bit    late;
        bit    ok;
        string name;
        string output_name = record;

        if (record == "out") output_name = "clkout half";
        new_ratio = old_ratio == change_first ? change_second : change_first;
        name = $sformatf("change %s %0d to %0d in cycle %0d", record == "fref" ? "I" : record == "ffb" ? "B" : "O",
                         old_ratio, new_ratio, cycle);
        clear_records();
        collect(record, 2, 8 * ratio_i);
        if (entries(record) < 2) begin
            check(1'b0, name, "the output stopped before the change");
            return;
        end

        if (record == "fref") @(posedge fref);
        else if (record == "ffb") @(posedge ffb);
        else @(clkout);
        if (record == "fref") begin
            repeat (cycle) @(posedge ref_clk);
            #(ref_half / 2);
        end else begin
            repeat (cycle) @(posedge vco_clk);
            #(0.25e9 / fvco);
        end
        changed = entries(record);
        set_ratio(record, new_ratio);
        collect(record, changed + 4, 8 * ratio_i);

        late = record != "fref" && cycle == span - 1;
        ok = entries(record) >= changed + 4;
        for (int index = 0; index < entries(record); index++) begin
            expected = index <= changed || (index == changed + 1 && late) ? old_ratio : new_ratio;
            if (entry(record, index) != expected / unit) ok = 1'b0;
        end
        check(ok, name, $sformatf("%s periods of%s %s edges, the change in period %0d", output_name,
                                  list_of(record), record == "fref" ? "REF" : "vco_clk", changed + 1));
    endtask

    // When a cycle lies beyond the period of the ratio in force, the change is made in the
    // middle of that period instead, so the two ratios keep alternating.
    task automatic sweep_change_points(string record, int first, int second);
        int unit = record == "out" ? 2 : 1;
        int span;

        change_first = first;
        change_second = second;
        set_ratio(record, first);
        ref_cycles(8 * ratio_i);
        for (int cycle = 0; cycle < (first > second ? first : second) / unit; cycle++)
            repeat (2) begin
                span = ratio_of(record) / unit;
                change_at(record, cycle < span ? cycle : span / 2);
            end
    endtask

    // Lock at one point from reset
    task automatic lock_case(real fref_mhz, int i, int b, int o);
        string name;

        name = $sformatf("lock Fref %0.0f MHz I %0d B %0d O %0d", fref_mhz, i, b, o);
        set_point(fref_mhz, i, b, o);
        reset_loop(name, 8, 1'b0);
        expect_lock(name);
    endtask

    // Changes while locked
    // Each change is made well inside a period, so the period in progress must keep the
    // old ratio and every later one must have the new ratio.
    function automatic bit follows_change(string record, int changed, int old_value, int new_value, int after);
        if (entries(record) < changed + 1 + after) return 1'b0;
        for (int index = 0; index < entries(record); index++)
            if (entry(record, index) != (index <= changed ? old_value : new_value)) return 1'b0;
        return 1'b1;
    endfunction

    // B changes half a period after an ffb edge, far from the reload one VCO cycle before
    // the next edge
    task automatic change_b(int b);
        int    old_b = ratio_b;
        int    changed;
        string name = $sformatf("change B %0d to %0d", old_b, b);

        clear_records();
        collect("ffb", 3, 8 * ratio_i);
        if (ffb_periods.size() < 3) begin
            check(1'b0, name, "ffb stopped before the change");
            return;
        end
        @(posedge ffb);
        repeat (old_b / 2) @(posedge vco_clk);
        #(0.25e9 / fvco);
        changed = ffb_periods.size();
        ratio_b = b;
        div_b = b;
        collect("ffb", changed + 5, 16 * ratio_i);
        check(follows_change("ffb", changed, old_b, b, 4), name,
              $sformatf("ffb periods of%s vco_clk edges, the change in period %0d", list_of("ffb"), changed + 1));
        $display("note %s: ffb periods of%s vco_clk edges, the change in period %0d", name, list_of("ffb"), changed + 1);
        expect_lock(name);
    endtask

    // clkout lags its counter's reload by one VCO cycle, so O changes in the middle of a
    // half period of at least three cycles
    task automatic change_o(int o);
        int    old_o = ratio_o;
        int    changed;
        string name = $sformatf("change O %0d to %0d", old_o, o);

        clear_records();
        collect("out", 4, 8 * ratio_i);
        if (out_halves.size() < 4) begin
            check(1'b0, name, "clkout stopped before the change");
            return;
        end
        @(clkout);
        repeat ((old_o / 2 - 1) / 2) @(posedge vco_clk);
        #(0.25e9 / fvco);
        changed = out_halves.size();
        ratio_o = o;
        div_o = o / 2;
        collect("out", changed + 7, 16 * ratio_i);
        check(follows_change("out", changed, old_o / 2, o / 2, 6), name,
              $sformatf("clkout half periods of%s vco_clk edges, the change in half period %0d",
                        list_of("out"), changed + 1));
        $display("note %s: clkout half periods of%s vco_clk edges, the change in half period %0d",
                 name, list_of("out"), changed + 1);
        expect_lock(name);
    endtask

    // I changes in the high phase of REF after an fref edge
    task automatic change_i(int i);
        int    old_i = ratio_i;
        int    changed;
        string name = $sformatf("change I %0d to %0d", old_i, i);

        clear_records();
        collect("fref", 3, 8 * old_i);
        if (fref_periods.size() < 3) begin
            check(1'b0, name, "fref stopped before the change");
            return;
        end
        @(posedge fref);
        #(ref_half / 2);
        changed = fref_periods.size();
        ratio_i = i;
        compare_period = 2 * ref_half * i;
        div_i = i - 1;
        collect("fref", changed + 5, 8 * i);
        check(follows_change("fref", changed, old_i, i, 4), name,
              $sformatf("fref periods of%s REF edges, the change in period %0d", list_of("fref"), changed + 1));
        $display("note %s: fref periods of%s REF edges, the change in period %0d", name, list_of("fref"), changed + 1);
        expect_lock(name);
    endtask

    realtime first_release = 0;
    realtime boost_fall_time = 0;

    always @(negedge boost) boost_fall_time = $realtime;

    // Unknown outputs after the first lock
    bit    watch_unknown = 1'b0;
    string first_unknown = "";

    always @(clkout or fref or ffb or vco_clk or hold or boost)
        if (watch_unknown && first_unknown == "" && ^{clkout, fref, ffb, vco_clk, hold, boost} === 1'bx)
            first_unknown = $sformatf("clkout %b fref %b ffb %b vco_clk %b hold %b boost %b at %0.3f ns",
                                      clkout, fref, ffb, vco_clk, hold, boost, $realtime);

    initial begin
        string params;
        int    ffb_start;
        int    boost_start;

        if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=FILE given for the model");

        // Start from reset at the nominal point
        // rst_n falls at 1 ns, because a reset held from time zero gives no edge to the
        // asynchronous resets in simulation.
        set_point(25.0, 1, 12, 2);
        #1;
        reset_loop("first reset", 25, 1'b1);
        first_release = $realtime;
        expect_lock("first lock");
        $display("note first lock: boost rose %0d times and fell last at %0.3f us after hold fell", boost_rises,
                 (boost_fall_time - first_release) * 1e-3);
        watch_unknown = 1'b1;

        sweep_codes();
        set_point(40.0, 2, 11, 6);
        sweep_change_points("ffb", 11, 16);
        sweep_change_points("out", 6, 10);
        sweep_change_points("fref", 2, 3);

        // Legal points, the corners of the region among them
        lock_case(10.0, 1, 34, 2);
        lock_case(50.0, 2, 12, 2);
        lock_case(50.0, 1, 4, 2);
        lock_case(50.0, 1, 6, 30);
        lock_case(40.0, 4, 20, 4);
        lock_case(30.0, 1, 11, 6);

        // Divider changes while locked, each to a legal point. The change of B moves both the
        // prescaler count P and the swallow bit S.
        lock_case(40.0, 2, 11, 6);
        change_b(16);
        change_o(10);
        change_i(3);

        // Reset in the middle of lock
        reset_loop("reset while locked", 25, 1'b1);
        expect_lock("relock after reset");

        // REF stops low for 2 us without reset. The windows on its return slip, so boost
        // must rise and fall again before the relock.
        lock_case(25.0, 1, 12, 2);
        boost_start = boost_rises;
        @(negedge ref_clk);
        ref_run = 1'b0;
        ffb_start = ffb_rises;
        #2000;
        $display("note REF stop: %0d ffb edges while REF was stopped, fvco %0.1f MHz, vctrl %0.3f V at its return",
                 ffb_rises - ffb_start, fvco * 1e-6, vctrl);
        check(hold === 1'b0, "REF stop hold", $sformatf("hold is %b with REF stopped", hold));
        ref_run = 1'b1;
        expect_lock("relock after REF stop");
        check(boost_rises > boost_start, "REF stop boost", "boost did not rise after REF returned");
        $display("note REF stop: boost rose %0d times from the stop to the relock", boost_rises - boost_start);

        check(boost_late == "", "boost on slips", boost_late);
        if (boost_falls_judged == 0) boost_early = "boost never fell";
        check(boost_early == "", "boost release", boost_early);
        $display("note boost: %0d rises, %0d falls judged, %0d clean windows needed", boost_rises, boost_falls_judged, boost_clean);

        check(first_unknown == "", "unknown output", first_unknown);
        $display("END checks %0d failures %0d", checks, failures);
        $finish;
    end

    // A wait for an edge of an output that has stopped ends here, and no count is printed.
    initial begin
        #5ms;
        $fatal(1, "bench did not finish within 5 ms of simulated time");
    end

endmodule
