// Real-number model of the PITRO loop around the product divider logic.
// pitro_model holds the analog loop as state equations: the phase detector with its reset
// overlap, the integrating pump into C1 with its acquisition boost, the proportional pump
// with its legs into the VBP node, and the ring as a phase integrator whose edges are placed
// at the exact half-cycle crossing. The VBP node is linear, a replica buffer with its clamp,
// or a large-signal grid of block runs.
// pitro_model_top has the macro's pins and wires the model to pll_logic unchanged.
`timescale 1ps / 1fs

module pitro_model (
    input  logic fref,
    input  logic ffb,
    input  logic hold,
    input  logic boost,
    input  logic [2:0] prop_leg,
    input  real  vdda_ripple,
    output logic vco_clk,
    output real  vctrl,
    output real  vbp,
    output real  fvco
);

    localparam int MAX_POINTS = 64;
    localparam int MAX_GRID_ROWS = 64;
    localparam int MAX_GRID_POINTS = 2048;
    localparam int LEG_CODES = 8;

    // Longest RK4 step while a pump is on and while none is, and the number of steps
    // that the ring's next edge is looked for ahead
    localparam real PUMP_STEP_S = 100e-12;
    localparam real IDLE_STEP_S = 1e-9;
    localparam int  HORIZON_STEPS = 10;

    // Parameter file
    string names[$];
    real   values[$];
    string corner;
    bit    loaded = 1'b0;

    real point_vctrl [0:MAX_POINTS-1];
    real point_rate  [0:MAX_POINTS-1];
    real point_vbp   [0:MAX_POINTS-1];
    real point_id    [0:MAX_POINTS-1];
    int  points = 0;

    real ripple_hz   [0:MAX_POINTS-1];
    real ripple_sens [0:MAX_POINTS-1];
    int  ripples = 0;

    // Grid rows, each a VCTRL with its points in ascending current into VBP
    real grid_vctrl   [0:MAX_GRID_ROWS-1];
    int  grid_first   [0:MAX_GRID_ROWS-1];
    int  grid_count   [0:MAX_GRID_ROWS-1];
    real grid_current [0:MAX_GRID_POINTS-1];
    real grid_vbp     [0:MAX_GRID_POINTS-1];
    real grid_rate    [0:MAX_GRID_POINTS-1];
    int  grid_rows = 0;
    int  grid_points = 0;

    real vdd_v, c1_f, c2_f, rvbp_ohm, kvbp_hz_per_v;
    real up_per_id, dn_per_id, prop_up_per_id, prop_dn_per_id, boost_gain;
    real reset_overlap_s, fmax_hz, preset_vctrl_v;
    real supply_sens;
    real id_300_a, overdrive_300_v;
    real leg_gain [0:LEG_CODES-1];
    real pump_step_s, idle_step_s;
    bit  replica_vbp;
    bit  grid_vbp_form;

    // Loop state
    // vc and vb are VCTRL and VBP less the ripple on VDDA, which is what C1 and C2 hold,
    // so the tables taken at the nominal supply are looked up with them. phase counts
    // ring cycles since the last vco_clk edge, which comes at half a cycle.
    real t_state = 0.0;
    real vc, vb, phase;
    real ripple_v = 0.0;
    bit  held = 1'b1;
    bit  boosted = 1'b0;
    real prop_gain = 1.0;
    bit  up = 1'b0;
    bit  dn = 1'b0;
    real worst_edge_error_s = 0.0;
    real planned_t, planned_vc, planned_vb, planned_phase;
    bit  planned_valid = 1'b0;
    event replan;

    initial vco_clk = 1'b0;

    function automatic real named(string name);
        foreach (names[k]) if (names[k] == name) return values[k];
        $fatal(1, "pitro_model: parameter '%s' missing from the parameter file", name);
        return 0.0;
    endfunction

    function automatic real optional(string name, real fallback);
        foreach (names[k]) if (names[k] == name) return values[k];
        return fallback;
    endfunction

    // A number token, with nothing after it
    task automatic to_number(input string text, output real value, inout bit ok);
        string rest;
        if ($sscanf(text, "%f%s", value, rest) != 1) ok = 1'b0;
    endtask

    // One file of name lines, point, ripple, grid and corner lines. The parameter file and
    // a separate grid file go through the same rules, and a name may be given only once
    // over both.
    task automatic read_file(string path);
        int    file;
        int    line_number;
        int    count;
        string line, first, second, third, fourth, fifth, extra;
        real   number [0:3];
        bit    ok;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "pitro_model: cannot open parameter file '%s'", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            count = $sscanf(line, "%s %s %s %s %s %s", first, second, third, fourth, fifth, extra);
            if (count <= 0 || first.substr(0, 0) == "#") continue;

            if (first == "point") begin
                ok = count == 5;
                to_number(second, number[0], ok);
                to_number(third, number[1], ok);
                to_number(fourth, number[2], ok);
                to_number(fifth, number[3], ok);
                if (!ok) $fatal(1, "pitro_model: %s line %0d: garbled point line: %s", path, line_number, line);
                if (points == MAX_POINTS) $fatal(1, "pitro_model: %s: more than %0d points", path, MAX_POINTS);
                if (points > 0 && number[0] <= point_vctrl[points - 1])
                    $fatal(1, "pitro_model: %s line %0d: point VCTRL not ascending", path, line_number);
                if (number[1] < 0.0 || number[3] <= 0.0)
                    $fatal(1, "pitro_model: %s line %0d: negative rate or no tail current", path, line_number);
                point_vctrl[points] = number[0];
                point_rate[points]  = number[1];
                point_vbp[points]   = number[2];
                point_id[points]    = number[3];
                points++;
            end else if (first == "ripple") begin
                ok = count == 3;
                to_number(second, number[0], ok);
                to_number(third, number[1], ok);
                if (!ok) $fatal(1, "pitro_model: %s line %0d: garbled ripple line: %s", path, line_number, line);
                if (ripples == MAX_POINTS) $fatal(1, "pitro_model: %s: more than %0d ripple lines", path, MAX_POINTS);
                if (ripples > 0 && number[0] <= ripple_hz[ripples - 1])
                    $fatal(1, "pitro_model: %s line %0d: ripple frequency not ascending", path, line_number);
                ripple_hz[ripples]   = number[0];
                ripple_sens[ripples] = number[1];
                ripples++;
            end else if (first == "grid") begin
                ok = count == 5;
                to_number(second, number[0], ok);
                to_number(third, number[1], ok);
                to_number(fourth, number[2], ok);
                to_number(fifth, number[3], ok);
                if (!ok) $fatal(1, "pitro_model: %s line %0d: garbled grid line: %s", path, line_number, line);
                add_grid_point(path, line_number, number[0], number[1], number[2], number[3]);
            end else if (first == "corner") begin
                if (count != 2) $fatal(1, "pitro_model: %s line %0d: garbled corner line: %s", path, line_number, line);
                if (corner != "" && corner != second)
                    $fatal(1, "pitro_model: %s line %0d: corner %s, but %s before", path, line_number, second, corner);
                corner = second;
            end else begin
                ok = count == 2;
                to_number(second, number[0], ok);
                if (!ok) $fatal(1, "pitro_model: %s line %0d: garbled line: %s", path, line_number, line);
                foreach (names[k])
                    if (names[k] == first) $fatal(1, "pitro_model: %s line %0d: '%s' given twice", path, line_number, first);
                names.push_back(first);
                values.push_back(number[0]);
            end
        end
        $fclose(file);
        if (line_number == 0) $fatal(1, "pitro_model: parameter file '%s' is empty", path);
    endtask

    // A grid line opens a new row when its VCTRL is above the last row's. Inside a row the
    // current into VBP and VBP itself must both ascend, so that the node's static current
    // is a function of VBP.
    task automatic add_grid_point(string path, int line_number, real v_ctrl, real current, real v_bp, real rate);
        int last;
        if (grid_points == MAX_GRID_POINTS) $fatal(1, "pitro_model: %s: more than %0d grid points", path, MAX_GRID_POINTS);
        if (rate < 0.0) $fatal(1, "pitro_model: %s line %0d: negative grid rate", path, line_number);
        if (grid_rows == 0 || v_ctrl > grid_vctrl[grid_rows - 1]) begin
            if (grid_rows == MAX_GRID_ROWS) $fatal(1, "pitro_model: %s: more than %0d grid rows", path, MAX_GRID_ROWS);
            grid_vctrl[grid_rows] = v_ctrl;
            grid_first[grid_rows] = grid_points;
            grid_count[grid_rows] = 0;
            grid_rows++;
        end else if (v_ctrl < grid_vctrl[grid_rows - 1]) begin
            $fatal(1, "pitro_model: %s line %0d: grid VCTRL not ascending", path, line_number);
        end else begin
            last = grid_points - 1;
            if (current <= grid_current[last] || v_bp <= grid_vbp[last])
                $fatal(1, "pitro_model: %s line %0d: grid current or VBP not ascending in its row", path, line_number);
        end
        grid_current[grid_points] = current;
        grid_vbp[grid_points]     = v_bp;
        grid_rate[grid_points]    = rate;
        grid_points++;
        grid_count[grid_rows - 1]++;
    endtask

    task automatic check_parameters(string path);
        if (points < 2) $fatal(1, "pitro_model: %s: fewer than two point lines", path);
        if (point_rate[0] <= 0.0) $fatal(1, "pitro_model: %s: the ring is dead at the lowest VCTRL point", path);
        if (ripples < 1) $fatal(1, "pitro_model: %s: no ripple line", path);
    endtask

    // Every row must hold current both into and out of VBP, so that its quiescent VBP lies
    // inside it
    task automatic check_grid(string path);
        int first, last;
        if (grid_rows < 2) $fatal(1, "pitro_model: %s: fewer than two grid rows", path);
        for (int r = 0; r < grid_rows; r++) begin
            first = grid_first[r];
            last = first + grid_count[r] - 1;
            if (grid_count[r] < 2 || grid_current[first] >= 0.0 || grid_current[last] <= 0.0)
                $fatal(1, "pitro_model: %s: the grid row at VCTRL %g V does not reach both signs of current",
                       path, grid_vctrl[r]);
        end
    endtask

    // Tables
    // Linear between points. A segment with a dead end point is dead as a whole: below the
    // lowest live rate the ring stops, and the table says nothing of where between the two
    // points it does.
    function automatic int segment(real v);
        int k;
        k = 0;
        while (k < points - 2 && v > point_vctrl[k + 1]) k++;
        return k;
    endfunction

    task automatic look_up(input real v, output real rate, output real vbp_q, output real id);
        int  k;
        real w;
        k = segment(v);
        w = (v - point_vctrl[k]) / (point_vctrl[k + 1] - point_vctrl[k]);
        rate = point_rate[k] > 0.0 && point_rate[k + 1] > 0.0
               ? point_rate[k] + w * (point_rate[k + 1] - point_rate[k]) : 0.0;
        vbp_q = point_vbp[k] + w * (point_vbp[k + 1] - point_vbp[k]);
        id = point_id[k] + w * (point_id[k + 1] - point_id[k]);
        if (id < 0.0) id = 0.0;
    endtask

    function automatic real sensitivity_at(real frequency);
        int k;
        if (frequency <= ripple_hz[0]) return ripple_sens[0];
        if (frequency >= ripple_hz[ripples - 1]) return ripple_sens[ripples - 1];
        k = 0;
        while (frequency >= ripple_hz[k + 1]) k++;
        return ripple_sens[k] + (ripple_sens[k + 1] - ripple_sens[k])
               * (frequency - ripple_hz[k]) / (ripple_hz[k + 1] - ripple_hz[k]);
    endfunction

    // Grid
    // In one row the current follows the end segments past the row's ends, where the clamps
    // act, and the rate holds its end value. A segment with a dead end point is dead, as in
    // the point table.
    task automatic grid_row(input int row, input real v_bp, output real current, output real rate);
        int  k;
        real w;
        k = 0;
        while (k < grid_count[row] - 2 && v_bp > grid_vbp[grid_first[row] + k + 1]) k++;
        k = grid_first[row] + k;
        w = (v_bp - grid_vbp[k]) / (grid_vbp[k + 1] - grid_vbp[k]);
        current = grid_current[k] + w * (grid_current[k + 1] - grid_current[k]);
        if (w < 0.0) w = 0.0;
        if (w > 1.0) w = 1.0;
        rate = grid_rate[k] > 0.0 && grid_rate[k + 1] > 0.0 ? grid_rate[k] + w * (grid_rate[k + 1] - grid_rate[k]) : 0.0;
    endtask

    // Linear in VCTRL between the two rows around vc, held beyond the first and last rows.
    // current is what the bench forced into VBP to hold it at vb.
    task automatic grid_look_up(input real v_ctrl, input real v_bp, output real current, output real rate);
        int  k;
        real w, current_low, current_high, rate_low, rate_high;
        k = 0;
        while (k < grid_rows - 2 && v_ctrl > grid_vctrl[k + 1]) k++;
        w = (v_ctrl - grid_vctrl[k]) / (grid_vctrl[k + 1] - grid_vctrl[k]);
        if (w < 0.0) w = 0.0;
        if (w > 1.0) w = 1.0;
        grid_row(k, v_bp, current_low, rate_low);
        grid_row(k + 1, v_bp, current_high, rate_high);
        current = current_low + w * (current_high - current_low);
        rate = rate_low > 0.0 && rate_high > 0.0 ? rate_low + w * (rate_high - rate_low) : 0.0;
    endtask

    // VBP at which the grid's current is zero, by bisection
    task automatic grid_quiescent(input real v_ctrl, output real v_bp);
        real low, high, current, rate;
        low = grid_vbp[0];
        high = grid_vbp[0];
        for (int k = 1; k < grid_points; k++) begin
            if (grid_vbp[k] < low) low = grid_vbp[k];
            if (grid_vbp[k] > high) high = grid_vbp[k];
        end
        repeat (60) begin
            v_bp = 0.5 * (low + high);
            grid_look_up(v_ctrl, v_bp, current, rate);
            if (current > 0.0) high = v_bp;
            else low = v_bp;
        end
        v_bp = 0.5 * (low + high);
    endtask

    // Largest slope of the grid's current against VBP below VDDA, which sets the step that
    // keeps RK4 stable on the C2 node
    function automatic real grid_conductance();
        real largest, slope;
        largest = 0.0;
        for (int row = 0; row < grid_rows; row++)
            for (int k = grid_first[row]; k < grid_first[row] + grid_count[row] - 1; k++)
                if (grid_vbp[k] <= vdd_v) begin
                    slope = (grid_current[k + 1] - grid_current[k]) / (grid_vbp[k + 1] - grid_vbp[k]);
                    if (slope > largest) largest = slope;
                end
        return largest;
    endfunction

    // Ring frequency
    //   f = F(vc) (1 + S dVDDA / VDD) + kvbp (vb - VBPq(vc)),  bounded to [0, fmax]
    // A stalled ring (F = 0) does not restart on a VBP excursion. In the grid form the grid
    // gives F and the VBP term together, with the ceiling in it, so only S is added.
    function automatic real ring_rate(real rate, real vbp_q, real v_bp);
        if (rate <= 0.0) return 0.0;
        rate = rate * (1.0 + supply_sens * ripple_v / vdd_v);
        if (grid_vbp_form) return rate;
        rate = rate + kvbp_hz_per_v * (v_bp - vbp_q);
        if (rate < 0.0) return 0.0;
        if (rate > fmax_hz) return fmax_hz;
        return rate;
    endfunction

    // VBP buffer current into the VBP node
    // Linear: (VBPq - vb) / rvbp. Replica: the quarter-scale replica's tail sinks
    // Iq = I_D / 4 and its diode loads source Iq ((Vov + VBPq - vb) / Vov)^2. That is
    // 1 / rvbp at VBPq with Vov = 2 Iq rvbp at 300 MHz, and Vov goes as sqrt(I_D).
    function automatic real buffer_current(real vbp_q, real id, real v_bp);
        real overdrive, drive;
        if (!replica_vbp) return (vbp_q - v_bp) / rvbp_ohm;
        overdrive = overdrive_300_v * $sqrt(id / id_300_a);
        drive = (overdrive + vbp_q - v_bp) / overdrive;
        if (drive < 0.0) drive = 0.0;
        return 0.25 * id * (drive * drive - 1.0);
    endfunction

    // Buffer current into VBP, ring rate and tail current at (vc, vb), in the chosen form
    task automatic node(input real v_ctrl, input real v_bp, output real current, output real rate, output real id);
        real table_rate, vbp_q, forced;
        look_up(v_ctrl, table_rate, vbp_q, id);
        if (grid_vbp_form) begin
            grid_look_up(v_ctrl, v_bp, forced, table_rate);
            current = -forced;
        end else begin
            current = buffer_current(vbp_q, id, v_bp);
        end
        rate = ring_rate(table_rate, vbp_q, v_bp);
    endtask

    // The replica's clamp holds VBP where a load carries twice its share, sqrt(2) Vov from
    // VDDA less the threshold. The grid carries its own clamp current. In both forms the
    // pump cannot drive VBP past VDDA.
    task automatic bound_vbp(input real v_ctrl, inout real v_bp);
        real rate, vbp_q, id, floor;
        if (!replica_vbp && !grid_vbp_form) return;
        if (replica_vbp) begin
            look_up(v_ctrl, rate, vbp_q, id);
            floor = vbp_q - ($sqrt(2.0) - 1.0) * overdrive_300_v * $sqrt(id / id_300_a);
            if (v_bp < floor) v_bp = floor;
        end
        if (v_bp > vdd_v) v_bp = vdd_v;
    endtask

    // State equations, with UP sinking from both nodes and DN sourcing into them
    //   I_int     = ((DN ? i_dn : 0) - (UP ? i_up : 0)) / I_D(300 MHz) * I_D(vc) * (BOOST ? boost_gain : 1)
    //   I_prop    = ((DN ? iprop_dn : 0) - (UP ? iprop_up : 0)) / I_D(300 MHz) * I_D(vc) * g(prop_leg)
    //   C1 dvc/dt = I_int
    //   C2 dvb/dt = I_buffer(vc, vb) + I_prop
    //   dphase/dt = f(vc, vb)
    task automatic slopes(input real v_ctrl, input real v_bp,
                          output real d_ctrl, output real d_bp, output real rate);
        real buffer, id, integrating, proportional;
        node(v_ctrl, v_bp, buffer, rate, id);
        if (held) begin
            d_ctrl = 0.0;
            d_bp = 0.0;
        end else begin
            integrating = ((dn ? dn_per_id : 0.0) - (up ? up_per_id : 0.0)) * id;
            if (boosted) integrating = integrating * boost_gain;
            proportional = ((dn ? prop_dn_per_id : 0.0) - (up ? prop_up_per_id : 0.0)) * id * prop_gain;
            d_ctrl = integrating / c1_f;
            d_bp = (buffer + proportional) / c2_f;
        end
    endtask

    task automatic rk4(inout real v_ctrl, inout real v_bp, inout real cycles, input real h);
        real k1c, k1b, k1f, k2c, k2b, k2f, k3c, k3b, k3f, k4c, k4b, k4f;
        slopes(v_ctrl, v_bp, k1c, k1b, k1f);
        slopes(v_ctrl + 0.5 * h * k1c, v_bp + 0.5 * h * k1b, k2c, k2b, k2f);
        slopes(v_ctrl + 0.5 * h * k2c, v_bp + 0.5 * h * k2b, k3c, k3b, k3f);
        slopes(v_ctrl + h * k3c, v_bp + h * k3b, k4c, k4b, k4f);
        v_ctrl = v_ctrl + h / 6.0 * (k1c + 2.0 * k2c + 2.0 * k3c + k4c);
        v_bp   = v_bp   + h / 6.0 * (k1b + 2.0 * k2b + 2.0 * k3b + k4b);
        cycles = cycles + h / 6.0 * (k1f + 2.0 * k2f + 2.0 * k3f + k4f);
        bound_vbp(v_ctrl, v_bp);
    endtask

    function automatic real now_s();
        return $realtime * 1e-12;
    endfunction

    task automatic preset();
        real rate, id;
        vc = preset_vctrl_v;
        if (grid_vbp_form) grid_quiescent(vc, vb);
        else look_up(vc, rate, vb, id);
    endtask

    task automatic publish();
        real current, rate, id;
        node(vc, vb, current, rate, id);
        vctrl = vc + ripple_v;
        vbp = vb + ripple_v;
        fvco = rate;
    endtask

    function automatic real step_size();
        return (up || dn) && !held ? pump_step_s : idle_step_s;
    endfunction

    // Pump gain of a prop_leg code. An unknown code counts as code 1, its reset value.
    function automatic real leg_gain_of(logic [2:0] code);
        if ((^code) === 1'bx) return leg_gain[1];
        return leg_gain[code];
    endfunction

    // Integrate to t in steps of at most step_size(). Callers change UP, DN, hold or the
    // ripple only after this, so every pump pulse is integrated over its exact width.
    // The state at the planned edge is already known from find_next_edge and is taken
    // over when nothing has changed since.
    task automatic advance_to(real t);
        real h, step;
        step = step_size();
        if (planned_valid && t - t_state > 1e-18 && (t - planned_t < 0.25e-15 && planned_t - t < 0.25e-15)) begin
            vc = planned_vc;
            vb = planned_vb;
            phase = planned_phase;
            t_state = t;
        end
        while (t - t_state > 1e-18) begin
            h = t - t_state < step ? t - t_state : step;
            rk4(vc, vb, phase, h);
            t_state = t_state + h;
        end
        t_state = t;
        planned_valid = 1'b0;
        publish();
    endtask

    // Time from t_state to the next half-cycle crossing with the present UP, DN and
    // ripple. A copy of the state is integrated with the step pattern of advance_to,
    // the crossing is found by Newton steps inside the last step and rounded to the
    // 1 fs grid, and the state there is kept for advance_to. Without a crossing by
    // HORIZON_STEPS steps the plan ends there.
    task automatic find_next_edge(output real found);
        real c, b, p, c0, b0, p0, rate, d_ctrl, d_bp, span, elapsed, step;
        c = vc;
        b = vb;
        p = phase;
        step = step_size();
        found = HORIZON_STEPS * step;
        for (int count = 0; count < HORIZON_STEPS; count++) begin
            elapsed = count * step;
            c0 = c;
            b0 = b;
            p0 = p;
            rk4(c, b, p, step);
            if (p >= 0.5) begin
                slopes(c0, b0, d_ctrl, d_bp, rate);
                span = rate > 0.0 ? (0.5 - p0) / rate : 0.5 * step;
                if (span > step) span = step;
                repeat (6) begin
                    c = c0;
                    b = b0;
                    p = p0;
                    rk4(c, b, p, span);
                    slopes(c, b, d_ctrl, d_bp, rate);
                    if (rate <= 0.0 || (p - 0.5 < 1e-12 && 0.5 - p < 1e-12)) break;
                    span = span + (0.5 - p) / rate;
                    if (span > step) span = step;
                    if (span < 0.0) span = 0.0;
                end
                found = $floor((t_state + elapsed + span) * 1e15 + 0.5) * 1e-15 - t_state;
                if (found < 1e-15) found = 1e-15;
                span = found - elapsed;
                c = c0;
                b = b0;
                p = p0;
                if (span > 0.0) rk4(c, b, p, span);
                break;
            end
        end
        planned_t = t_state + found;
        planned_vc = c;
        planned_vb = b;
        planned_phase = p;
        planned_valid = 1'b1;
    endtask

    // Start-up
    initial begin
        string path, grid_path;
        real   rate_hz, conductance;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "pitro_model: no +params=PATH given");
        read_file(path);
        check_parameters(path);
        vdd_v           = named("vdd_v");
        c1_f            = named("c1_f");
        c2_f            = named("c2_f");
        rvbp_ohm        = named("rvbp_ohm");
        id_300_a        = named("id_300_a");
        overdrive_300_v = 0.5 * id_300_a * rvbp_ohm;
        kvbp_hz_per_v   = named("kvbp_hz_per_v");
        up_per_id       = named("i_up_300_a") / named("id_300_a");
        dn_per_id       = named("i_dn_300_a") / named("id_300_a");
        prop_up_per_id  = named("iprop_up_300_a") / named("id_300_a");
        prop_dn_per_id  = named("iprop_dn_300_a") / named("id_300_a");
        boost_gain      = named("boost_gain");
        reset_overlap_s = named("reset_overlap_s");
        fmax_hz         = named("fmax_hz");
        preset_vctrl_v  = named("preset_vctrl_v");
        if (c1_f <= 0.0 || c2_f <= 0.0 || rvbp_ohm <= 0.0 || vdd_v <= 0.0 || fmax_hz <= 0.0)
            $fatal(1, "pitro_model: %s: C1, C2, rvbp, vdd and fmax must be positive", path);
        if (boost_gain < 1.0) $fatal(1, "pitro_model: %s: boost_gain must be at least 1", path);

        // Proportional legs, as measured where the file gives them
        for (int code = 0; code < LEG_CODES; code++) begin
            leg_gain[code] = optional($sformatf("prop_leg_gain_%0d", code), (3.0 + code) / 4.0);
            if (!(leg_gain[code] > 0.0)) $fatal(1, "pitro_model: %s: prop_leg_gain_%0d must be positive", path, code);
        end
        if (leg_gain[1] != 1.0)
            $fatal(1, "pitro_model: %s: prop_leg_gain_1 must be 1, as the pump currents are taken at code 1", path);

        // VBP node
        replica_vbp = $test$plusargs("vbp_replica");
        grid_vbp_form = $test$plusargs("vbp_grid");
        if (replica_vbp && grid_vbp_form) $fatal(1, "pitro_model: +vbp_replica and +vbp_grid exclude each other");
        if ($value$plusargs("grid=%s", grid_path)) begin
            if (!grid_vbp_form) $fatal(1, "pitro_model: +grid=PATH is read only with +vbp_grid");
            read_file(grid_path);
        end else begin
            grid_path = path;
        end
        pump_step_s = PUMP_STEP_S;
        idle_step_s = IDLE_STEP_S;
        if (grid_vbp_form) begin
            check_grid(grid_path);
            conductance = grid_conductance();
            if (conductance > 0.0 && 1.5 * c2_f / conductance < pump_step_s) pump_step_s = 1.5 * c2_f / conductance;
            if (conductance > 0.0 && 1.5 * c2_f / conductance < idle_step_s) idle_step_s = 1.5 * c2_f / conductance;
        end

        // The ripple's frequency sets the supply sensitivity of the ring
        rate_hz = 0.0;
        if ($value$plusargs("ripple_hz=%f", rate_hz) && rate_hz < 0.0)
            $fatal(1, "pitro_model: negative +ripple_hz");
        supply_sens = sensitivity_at(rate_hz);

        preset();
        phase = 0.0;
        held = hold !== 1'b0;
        boosted = boost === 1'b1;
        prop_gain = leg_gain_of(prop_leg);
        publish();
        loaded = 1'b1;
    end

    // Phase detector
    // Both flops clear reset_overlap_s after the later of the two edges. An edge that
    // finds its flop already set is lost, as in the circuit.
    always @(posedge fref) if (loaded && !held && !up) begin
        advance_to(now_s());
        up = 1'b1;
        -> replan;
    end

    always @(posedge ffb) if (loaded && !held && !dn) begin
        advance_to(now_s());
        dn = 1'b1;
        -> replan;
    end

    always begin
        wait (up && dn);
        #(reset_overlap_s * 1e12);
        advance_to(now_s());
        up = 1'b0;
        dn = 1'b0;
        -> replan;
    end

    // Preset under HOLD: the phase detector is cleared and both nodes are driven
    always @(hold) if (loaded) begin
        advance_to(now_s());
        held = hold !== 1'b0;
        if (held) begin
            up = 1'b0;
            dn = 1'b0;
            preset();
            publish();
        end
        -> replan;
    end

    // An unknown BOOST counts as off
    always @(boost) if (loaded) begin
        advance_to(now_s());
        boosted = boost === 1'b1;
        -> replan;
    end

    always @(prop_leg) if (loaded) begin
        advance_to(now_s());
        prop_gain = leg_gain_of(prop_leg);
        -> replan;
    end

    always @(vdda_ripple) if (loaded) begin
        advance_to(now_s());
        ripple_v = vdda_ripple;
        publish();
        -> replan;
    end

    // Ring edges
    // The wait ends early whenever UP, DN, hold or the ripple changes, and the next edge
    // is found again from the new state.
    // An edge is due when the crossing lies within 1 fs, the time resolution.
    always begin
        real span, rate, late;
        wait (loaded);
        advance_to(now_s());
        rate = fvco;
        if (phase >= 0.5 || (rate > 0.0 && (0.5 - phase) / rate < 1e-15)) begin
            late = rate > 0.0 ? (phase - 0.5) / rate : 0.0;
            if (late < 0.0) late = -late;
            if (late > worst_edge_error_s) worst_edge_error_s = late;
            phase = phase - 0.5;
            vco_clk = ~vco_clk;
        end
        find_next_edge(span);
        fork
            #(span * 1e12);
            @(replan);
        join_any
        disable fork;
    end

endmodule

module pitro_model_top (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [2:0] div_i,
    input  logic [5:0] div_b,
    input  logic [3:0] div_o,
    input  real        vdda_ripple,
    output logic       clkout,
    output real        vctrl,
    output real        vbp,
    output real        fvco,
    output logic       fref,
    output logic       ffb,
    output logic       vco_clk,
    output logic       hold,
    output logic       boost,
    output logic [2:0] prop_leg
);

    pll_logic divider_logic (
        .ref_clk  (ref_clk),
        .vco_clk  (vco_clk),
        .rst_n    (rst_n),
        .div_i    (div_i),
        .div_b    (div_b),
        .div_o    (div_o),
        .fref     (fref),
        .ffb      (ffb),
        .clkout_q (clkout),
        .hold     (hold),
        .boost    (boost),
        .prop_leg (prop_leg)
    );

    pitro_model loop (
        .fref        (fref),
        .ffb         (ffb),
        .hold        (hold),
        .boost       (boost),
        .prop_leg    (prop_leg),
        .vdda_ripple (vdda_ripple),
        .vco_clk     (vco_clk),
        .vctrl       (vctrl),
        .vbp         (vbp),
        .fvco        (fvco)
    );

endmodule
