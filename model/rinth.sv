// ============================================================================
// rinth.sv    real-number model of the mux and track-and-hold
// ============================================================================
`timescale 1ns/1fs

module rinth_model #(
    parameter string  PARAMS = "model.par",
    parameter integer SEED   = 1,
    parameter real    STEP   = 0.25
) (
    input  real        in_p [0:7],
    input  real        in_n [0:7],
    input  logic       phi1,
    input  logic       phi1e,
    input  logic       phi2,
    input  logic [7:0] en,
    input  logic [5:0] code,
    input  logic       reset,
    output real        out_p,
    output real        out_n
);

    // ------------------------------------------------------------------------
    // Parameters from the file
    // ------------------------------------------------------------------------
    localparam integer ROWS   = 128;
    localparam real    BOLTZ  = 1.380649e-23;
    localparam real    PI     = 3.141592653589793;

    real vcm, rsrc, temp_c;
    real cs [0:1];
    real cf [0:1];
    real cp [0:1];
    real cload, gbw, slew, vos, trim_step, sample_gain;
    integer seed;
    real    noise [0:1];
    real    step_ns;
    logic   quiet;

    // path tables on a uniform level grid, side s at s*ROWS + k
    integer path_rows;
    real    path_start, path_pitch;
    real    r_mux   [0:2*ROWS-1];
    real    r_in    [0:2*ROWS-1];
    real    c_input [0:2*ROWS-1];
    real    c_mux   [0:2*ROWS-1];
    real    c_plate [0:2*ROWS-1];
    real    i_input [0:2*ROWS-1];
    real    i_mux   [0:2*ROWS-1];
    real    i_plate [0:2*ROWS-1];
    // bootstrapped gates: boost after a refresh at the level, the share of a
    // move of the side that the gate does not follow, and the change of
    // each switch conductance per volt of gate drive
    real    b_mux   [0:2*ROWS-1];
    real    b_in    [0:2*ROWS-1];
    real    k_mux   [0:2*ROWS-1];
    real    k_in    [0:2*ROWS-1];
    real    s_mux   [0:2*ROWS-1];
    real    s_in    [0:2*ROWS-1];
    // running integrals of k_mux and k_in over the level, from the first row
    real    kc_mux  [0:2*ROWS-1];
    real    kc_in   [0:2*ROWS-1];

    // summing-node difference against output difference, offset removed
    integer gain_rows;
    real    gain_out [0:ROWS-1];
    real    gain_sum [0:ROWS-1];

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    // Lines are "name value", or "path_p N", "path_n N", "gain_curve N"
    // followed by N rows. "#" starts a comment line. A missing name stops
    // the run.
    task automatic fail(input string text);
        $display("model: %s", text);
        $fatal(1);
    endtask

    task automatic read_path(input integer fd, input integer side, input integer rows);
        integer k, count;
        real level, rm, ri, ci, cm, cpl, li, lm, lp, bm, bi, km, ki, sm, si;
        if (side == 0) path_rows = rows;
        else if (rows != path_rows) fail("path_p and path_n differ in length");
        if (rows < 3 || rows > ROWS) fail("path table length out of range");
        for (k = 0; k < rows; k = k + 1) begin
            count = $fscanf(fd, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f",
                            level, rm, ri, ci, cm, cpl, li, lm, lp, bm, bi, km, ki, sm, si);
            if (count != 15) fail("short path row");
            if (rm <= 0 || ri <= 0 || ci <= 0 || cm <= 0 || cpl <= 0 || bm <= 0 || bi <= 0)
                fail("path row not positive");
            if (km < 0 || ki < 0 || km > 0.5 || ki > 0.5 || sm < 0 || si < 0)
                fail("path row with a gate follow or conductance slope out of range");
            if (k == 0) path_start = level;
            if (k == 1) path_pitch = level - path_start;
            if (k > 1 && (level - path_start - k * path_pitch > 1e-6 || level - path_start - k * path_pitch < -1e-6))
                fail("path levels not evenly spaced");
            r_mux[side*ROWS + k]   = rm;
            r_in[side*ROWS + k]    = ri;
            c_input[side*ROWS + k] = ci;
            c_mux[side*ROWS + k]   = cm;
            c_plate[side*ROWS + k] = cpl;
            i_input[side*ROWS + k] = li;
            i_mux[side*ROWS + k]   = lm;
            i_plate[side*ROWS + k] = lp;
            b_mux[side*ROWS + k]   = bm;
            b_in[side*ROWS + k]    = bi;
            k_mux[side*ROWS + k]   = km;
            k_in[side*ROWS + k]    = ki;
            s_mux[side*ROWS + k]   = sm;
            s_in[side*ROWS + k]    = si;
            if (k == 0) begin
                kc_mux[side*ROWS] = 0.0;
                kc_in[side*ROWS]  = 0.0;
            end else begin
                kc_mux[side*ROWS + k] = kc_mux[side*ROWS + k-1] + 0.5 * (k_mux[side*ROWS + k-1] + km) * path_pitch;
                kc_in[side*ROWS + k]  = kc_in[side*ROWS + k-1] + 0.5 * (k_in[side*ROWS + k-1] + ki) * path_pitch;
            end
        end
    endtask

    task automatic read_gain(input integer fd, input integer rows);
        integer k, count;
        if (rows < 3 || rows > ROWS) fail("gain curve length out of range");
        gain_rows = rows;
        for (k = 0; k < rows; k = k + 1) begin
            count = $fscanf(fd, "%f %f", gain_out[k], gain_sum[k]);
            if (count != 2) fail("short gain row");
            if (k > 0 && gain_out[k] <= gain_out[k-1]) fail("gain curve not rising in output");
        end
    endtask

    // +model_params=FILE, +model_seed=N and +model_step=NS override the
    // parameters, and +model_quiet leaves out the kT/C noise
    initial begin : load
        integer fd, count, rows, seen;
        string  key, rest, path;
        real    value;
        path = PARAMS;
        if ($value$plusargs("model_params=%s", path)) ;
        seed = SEED;
        if ($value$plusargs("model_seed=%d", seed)) ;
        step_ns = STEP;
        if ($value$plusargs("model_step=%f", step_ns)) ;
        if (step_ns <= 0) fail("model step not positive");
        quiet = $test$plusargs("model_quiet") ? 1'b1 : 1'b0;
        fd = $fopen(path, "r");
        if (fd == 0) fail({"no parameter file ", path});
        seen = 0;
        path_rows = 0;
        gain_rows = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s", key);
            if (count != 1) break;
            if (key.substr(0, 0) == "#") begin
                count = $fgets(rest, fd);
            end else if (key == "path_p" || key == "path_n" || key == "gain_curve") begin
                if ($fscanf(fd, "%d", rows) != 1) fail({"no length after ", key});
                if (key == "path_p") read_path(fd, 0, rows);
                else if (key == "path_n") read_path(fd, 1, rows);
                else read_gain(fd, rows);
            end else begin
                if ($fscanf(fd, "%f", value) != 1) fail({"no value for ", key});
                if (key == "vcm") begin vcm = value;       seen = seen | (1 << 0);  end
                else if (key == "rsrc") begin rsrc = value;      seen = seen | (1 << 1);  end
                else if (key == "temp") begin temp_c = value;    seen = seen | (1 << 2);  end
                else if (key == "cs_p") begin cs[0] = value;     seen = seen | (1 << 3);  end
                else if (key == "cs_n") begin cs[1] = value;     seen = seen | (1 << 4);  end
                else if (key == "cf_p") begin cf[0] = value;     seen = seen | (1 << 5);  end
                else if (key == "cf_n") begin cf[1] = value;     seen = seen | (1 << 6);  end
                else if (key == "cp_p") begin cp[0] = value;     seen = seen | (1 << 7);  end
                else if (key == "cp_n") begin cp[1] = value;     seen = seen | (1 << 8);  end
                else if (key == "cload") begin cload = value;     seen = seen | (1 << 9);  end
                else if (key == "gbw") begin gbw = value;       seen = seen | (1 << 10); end
                else if (key == "slew") begin slew = value;      seen = seen | (1 << 11); end
                else if (key == "vos") begin vos = value;       seen = seen | (1 << 12); end
                else if (key == "trim_step") begin trim_step = value; seen = seen | (1 << 13); end
                else if (key == "sample_gain") begin sample_gain = value; seen = seen | (1 << 14); end
                else fail({"unknown name ", key});
            end
        end
        $fclose(fd);
        if (seen != (1 << 15) - 1) fail("parameter file lacks a scalar");
        if (path_rows == 0 || gain_rows == 0) fail("parameter file lacks a table");
        if (cs[0] <= 0 || cs[1] <= 0 || cf[0] <= 0 || cf[1] <= 0 || gbw <= 0 || slew <= 0 || rsrc <= 0)
            fail("capacitance, bandwidth, slew or source resistance not positive");
    end

    // ------------------------------------------------------------------------
    // Table lookup
    // ------------------------------------------------------------------------
    integer slot;
    real    frac;

    task automatic locate(input real level, output integer index, output real weight);
        real position;
        position = (level - path_start) / path_pitch;
        if (position < 0) position = 0;
        if (position > path_rows - 1.000001) position = path_rows - 1.000001;
        index  = $rtoi(position);
        weight = position - index;
    endtask

    function automatic real pick(input real table_value_low, input real table_value_high, input real weight);
        return table_value_low + weight * (table_value_high - table_value_low);
    endfunction

    // summing-node difference at an output difference, linear outside the curve
    function automatic real summing(input real level);
        integer k;
        k = 0;
        while (k < gain_rows - 2 && level > gain_out[k+1]) k = k + 1;
        return gain_sum[k] + (level - gain_out[k]) * (gain_sum[k+1] - gain_sum[k]) / (gain_out[k+1] - gain_out[k]);
    endfunction

    // ------------------------------------------------------------------------
    // Track path, per side
    // ------------------------------------------------------------------------
    // Nodes a (channel input), b (mux node) and c (plate). The source drives
    // a through rsrc, the mux switch joins a and b, S_in joins b and c, and
    // each node has its capacitance and leakage to ground:
    //   C_a(a) a' = (e - a)/rsrc - (a - b)/R_mux(b)        - i_a(a)
    //   C_b(b) b' = (a - b)/R_mux(b) - (b - c)/R_in(b)     - i_b(b)
    //   C_c(c) c' = (b - c)/R_in(b)                        - i_c(c)
    // Second-order backward differences, with the capacitances,
    // resistances and leakages taken at the last step, give one
    // tridiagonal solve per step.
    // R_mux and R_in are the tables' values at the level, where each gate
    // sits at the boost B(V) of a refresh at that level. A bootstrapped gate
    // is refreshed once, at the level v0 of its side when the track phase
    // starts, and then follows the side less K(V) times the move, so
    //   Vg = B(v0) - integral of K from v0 to v  (v = a for the mux, b for S_in)
    //   1/R = 1/R(b) + S(b) (Vg - B(b))          (S = conductance per volt)
    real node_a [0:1], node_b [0:1], node_c [0:1];
    real start_a [0:1], start_b [0:1];
    real drive_mux [0:1], drive_in [0:1];
    real last_a [0:1], last_b [0:1], last_c [0:1];
    real sampled [0:1];
    integer channel;
    logic tracking;
    logic first_step;

    task automatic source_levels(output real level_p, output real level_n);
        if (channel >= 0) begin
            level_p = in_p[channel];
            level_n = in_n[channel];
        end else begin
            level_p = node_a[0];
            level_n = node_a[1];
        end
    endtask

    // table value of side at a level; tables R_MUX to S_IN
    localparam integer R_MUX = 0, R_IN = 1, B_MUX = 2, B_IN = 3, K_MUX = 4, K_IN = 5, S_MUX = 6, S_IN = 7,
                     KC_MUX = 8, KC_IN = 9;

    function automatic real at_level(input integer which, input integer side, input real level);
        integer index;
        real position, weight, low, high;
        position = (level - path_start) / path_pitch;
        if (position < 0) position = 0;
        if (position > path_rows - 1.000001) position = path_rows - 1.000001;
        index  = $rtoi(position) + side * ROWS;
        weight = position - $rtoi(position);
        case (which)
            R_MUX: begin low = r_mux[index]; high = r_mux[index+1]; end
            R_IN:  begin low = r_in[index];  high = r_in[index+1];  end
            B_MUX: begin low = b_mux[index]; high = b_mux[index+1]; end
            B_IN:  begin low = b_in[index];  high = b_in[index+1];  end
            K_MUX: begin low = k_mux[index]; high = k_mux[index+1]; end
            K_IN:  begin low = k_in[index];  high = k_in[index+1];  end
            S_MUX: begin low = s_mux[index]; high = s_mux[index+1]; end
            S_IN:  begin low = s_in[index];  high = s_in[index+1];  end
            KC_MUX: begin low = kc_mux[index]; high = kc_mux[index+1]; end
            default: begin low = kc_in[index]; high = kc_in[index+1]; end
        endcase
        return pick(low, high, weight);
    endfunction

    // Conductance of the mux switch (mux = 1) or S_in at mux-node level b,
    // its gate refreshed to drive above its side at level start, the side
    // now at level v.
    function automatic real conductance(input integer side, input logic mux,
                                        input real b, input real v, input real start, input real drive);
        real g_table, gate, g;
        g_table = 1.0 / at_level(mux ? R_MUX : R_IN, side, b);
        gate = drive - (at_level(mux ? KC_MUX : KC_IN, side, v) - at_level(mux ? KC_MUX : KC_IN, side, start));
        g = g_table + at_level(mux ? S_MUX : S_IN, side, b) * (gate - at_level(mux ? B_MUX : B_IN, side, b));
        if (g < 0.1 * g_table) g = 0.1 * g_table;
        return g;
    endfunction

    task automatic step_side(input integer side, input real source, input logic connected);
        integer ka, kb, kc, base;
        real wa, wb, wc, ca, cb, cc, g_src, g1, g2, alpha, ha, hb, hc;
        real d1, r1, d2, r2, a, b, c;
        base = side * ROWS;
        locate(node_a[side], ka, wa);
        locate(node_b[side], kb, wb);
        locate(node_c[side], kc, wc);
        ka = ka + base;
        kb = kb + base;
        kc = kc + base;
        ca = pick(c_input[ka], c_input[ka+1], wa);
        cb = pick(c_mux[kb], c_mux[kb+1], wb);
        cc = pick(c_plate[kc], c_plate[kc+1], wc);
        g_src = connected ? 1.0 / rsrc : 0.0;
        g1 = connected ? conductance(side, 1'b1, node_b[side], node_a[side], start_a[side], drive_mux[side]) : 0.0;
        g2 = conductance(side, 1'b0, node_b[side], node_b[side], start_b[side], drive_in[side]);
        if (first_step) begin
            alpha = 1.0 / (step_ns * 1e-9);
            ha = node_a[side] * alpha;
            hb = node_b[side] * alpha;
            hc = node_c[side] * alpha;
        end else begin
            alpha = 1.5 / (step_ns * 1e-9);
            ha = (4.0 * node_a[side] - last_a[side]) / (2.0 * step_ns * 1e-9);
            hb = (4.0 * node_b[side] - last_b[side]) / (2.0 * step_ns * 1e-9);
            hc = (4.0 * node_c[side] - last_c[side]) / (2.0 * step_ns * 1e-9);
        end
        r1 = ca * ha + g_src * source - pick(i_input[ka], i_input[ka+1], wa);
        r2 = cb * hb - pick(i_mux[kb], i_mux[kb+1], wb);
        d1 = ca * alpha + g_src + g1;
        d2 = cb * alpha + g1 + g2 - g1 * g1 / d1;
        r2 = r2 + g1 * r1 / d1;
        c = (cc * hc - pick(i_plate[kc], i_plate[kc+1], wc) + g2 * r2 / d2) / (cc * alpha + g2 - g2 * g2 / d2);
        b = (r2 + g2 * c) / d2;
        a = (r1 + g1 * b) / d1;
        last_a[side] = node_a[side];
        last_b[side] = node_b[side];
        last_c[side] = node_c[side];
        node_a[side] = a;
        node_b[side] = b;
        node_c[side] = c;
    endtask

    // selected channel, -1 for none and the lowest where several are on
    always @(en) begin : decode
        integer k;
        channel = -1;
        for (k = 7; k >= 0; k = k - 1)
            if (en[k] === 1'b1) channel = k;
    end

    initial begin
        channel  = -1;
        tracking = 1'b0;
        node_a[0] = 0.9; node_b[0] = 0.9; node_c[0] = 0.9;
        node_a[1] = 0.9; node_b[1] = 0.9; node_c[1] = 0.9;
        sampled[0] = 0.9;
        sampled[1] = 0.9;
    end

    // The input and mux nodes follow their source in hold, so each track
    // phase starts them at the source level and the plates at the level
    // that they were joined at. The phase ends at the first step that finds
    // phi1e low. S_x then opens, so the charge on each summing-node island
    // is frozen with its kT/C noise, sigma^2 = kT / (Cs + Cf + Cp), taken
    // as an error of the plate level seen through Cs.
    always @(posedge phi1) begin : track
        real level_p, level_n, island, sigma;
        integer side;
        source_levels(level_p, level_n);
        node_a[0] = level_p;
        node_a[1] = level_n;
        node_b[0] = level_p;
        node_b[1] = level_n;
        for (side = 0; side < 2; side = side + 1) begin
            start_a[side]   = node_a[side];
            start_b[side]   = node_b[side];
            drive_mux[side] = at_level(B_MUX, side, start_a[side]);
            drive_in[side]  = at_level(B_IN, side, start_b[side]);
        end
        first_step = 1'b1;
        tracking = 1'b1;
        do begin
            #(step_ns);
            source_levels(level_p, level_n);
            step_side(0, level_p, channel >= 0);
            step_side(1, level_n, channel >= 0);
            first_step = 1'b0;
        end while (phi1e === 1'b1);
        tracking = 1'b0;
        for (side = 0; side < 2; side = side + 1) begin
            island = cs[side] + cf[side] + cp[side];
            sigma  = $sqrt(BOLTZ * (temp_c + 273.15) / island);
            noise[side] = quiet ? 0.0 : sigma * island / cs[side] * $dist_normal(seed, 0, 1000000) / 1.0e6;
            sampled[side] = node_c[side] + noise[side];
        end
    end

    // ------------------------------------------------------------------------
    // Hold
    // ------------------------------------------------------------------------
    // The joined plates carry only the common mode, so the differential
    // charge, with the share that S_x leaves when it opens (sample_gain),
    // moves onto Cf:
    //   v_out (1 + (Cs + Cf + Cp)/(Cf A(v_out))) = (Cs/Cf) v_s,  A = -v_out / v_x(v_out)
    // solved as v_out = (Cs/Cf) v_s + k v_x(v_out). The output starts from
    // zero, slews at the slew rate, then settles with tau = 1/(beta w_u).
    real target, tau, linear_span, slew_time, hold_start;

    function automatic real settled(input real elapsed);
        real sign, magnitude;
        sign = target < 0 ? -1.0 : 1.0;
        magnitude = target * sign;
        if (elapsed <= 0) return 0.0;
        if (magnitude <= linear_span)
            return target * (1.0 - $exp(-elapsed / tau));
        if (elapsed < slew_time)
            return sign * slew * elapsed;
        return target - sign * linear_span * $exp(-(elapsed - slew_time) / tau);
    endfunction

    task automatic hold_target;
        real cs_mean, cf_mean, cp_mean, joined, charge, signal, ratio, island, level;
        integer k;
        cs_mean = 0.5 * (cs[0] + cs[1]);
        cf_mean = 0.5 * (cf[0] + cf[1]);
        cp_mean = 0.5 * (cp[0] + cp[1]);
        joined  = (cs[0] * sampled[0] + cs[1] * sampled[1]) / (cs[0] + cs[1]);
        charge  = (1.0 + sample_gain) * (cs[0] * (sampled[0] - joined) - cs[1] * (sampled[1] - joined));
        signal  = charge / cs_mean + vos - ($itor(code) - 32.0) * trim_step;
        ratio   = cs_mean / cf_mean;
        island  = (cs_mean + cf_mean + cp_mean) / cf_mean;
        level   = ratio * signal;
        for (k = 0; k < 6; k = k + 1)
            level = ratio * signal + island * summing(level);
        target = level;
        tau = island / (2.0 * PI * gbw);
        linear_span = slew * tau;
        slew_time = (target < 0 ? -target : target) > linear_span
            ? ((target < 0 ? -target : target) - linear_span) / slew : 0.0;
        node_c[0] = joined;
        node_c[1] = joined;
    endtask

    real difference;
    logic holding;
    initial begin
        difference = 0.0;
        holding = 1'b0;
        out_p = 0.9;
        out_n = 0.9;
    end

    // The control registers the code and the reset release on this same
    // edge, so the hold reads them 10 ps later, as the trim DAC sees them.
    always @(posedge phi2) begin : hold
        #0.01;
        if (reset !== 1'b0) begin
            difference = 0.0;
        end else begin
            hold_target();
            hold_start = $realtime;
            holding = 1'b1;
            while (holding) begin
                difference = settled(($realtime - hold_start) * 1e-9);
                out_p = vcm + 0.5 * difference;
                out_n = vcm - 0.5 * difference;
                #1;
            end
        end
    end

    always @(negedge phi2) begin
        if (holding) begin
            holding = 1'b0;
            difference = settled(($realtime - hold_start) * 1e-9);
            out_p = vcm + 0.5 * difference;
            out_n = vcm - 0.5 * difference;
        end
    end

    // outputs shorted at the reference in track and under reset
    always @(posedge phi1 or posedge reset) begin
        holding = 1'b0;
        out_p = vcm;
        out_n = vcm;
    end

endmodule
