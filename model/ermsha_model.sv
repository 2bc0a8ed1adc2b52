// ============================================================================
// ermsha_model.sv  real-number model of the sample-and-hold amplifier
// ============================================================================

`timescale 1ns / 1ps

module ermsha_model #(
    parameter string PARAMS = "model.params"
) (
    input  logic amp,
    input  real  inp,
    input  real  inn,
    input  logic noise_on,
    input  int   seed,
    output real  outp,
    output real  outn,
    output logic phr,
    output logic phrb,
    output logic pha,
    output logic pha_late,
    output logic hold,
    output logic holdb
);

    localparam int TABLE = 400;
    localparam real TICK = 0.5;

    // ------------------------------------------------------------------------
    // Parameters from the block decks
    // ------------------------------------------------------------------------

    real vx, betar, noise_rms;
    real cs, cf, cx, cp, csum;
    real leak_at_mid, leak_slope, leak_mid_level;
    real wu, slew_up, slew_down;
    real t_phr_fall, t_hold_rise, t_pha_rise, t_late_rise;
    real t_hold_fall, t_pha_fall, t_phr_rise;

    // Tables on uniform grids: opamp input against output level, the top
    // plate's remaining fall against time, track lag against level
    localparam int OPAMP = 0, TOP = 1, LAG = 2;
    real grid [3][TABLE], value [3][TABLE];
    int  points [3];

    // Input difference left by the slow tail of a closed-loop step, a cubic
    // in the output level about step_mid
    real step_mid, step_c0, step_c1, step_c2, step_c3;

    // Output-referred residues of the held sample beyond the opamp's input
    // difference, about step_mid: the unfinished reset against the level it
    // started from, and the static rest against the output level
    real memory_c1, static_c3;

    // Held difference against the input's level L and slope S per side at
    // the sampling edge: c1 S + c2 S L^2 + c3 S^3 + c4 L S^2, S in V/s
    real slope_c1, slope_c2, slope_c3, slope_c4;

    initial begin : load
        int    file, status;
        string line, name;
        real   first, second;

        points = '{0, 0, 0};
        file = $fopen(PARAMS, "r");
        if (file == 0) $fatal(1, "model: cannot open %s", PARAMS);
        while (!$feof(file)) begin
            status = $fgets(line, file);
            if (status == 0 || line.substr(0, 0) == "#") continue;
            status = $sscanf(line, "%s %f %f", name, first, second);
            if (status < 2) continue;
            if (name == "vx") vx = first;
            else if (name == "betar") betar = first;
            else if (name == "noise_rms") noise_rms = first;
            else if (name == "cs") cs = first;
            else if (name == "cf") cf = first;
            else if (name == "cx") cx = first;
            else if (name == "cp") cp = first;
            else if (name == "leak_at_mid") leak_at_mid = first;
            else if (name == "leak_slope") leak_slope = first;
            else if (name == "leak_mid_level") leak_mid_level = first;
            else if (name == "wu") wu = first;
            else if (name == "slew_up") slew_up = first;
            else if (name == "slew_down") slew_down = first;
            else if (name == "t_phr_fall") t_phr_fall = first;
            else if (name == "t_hold_rise") t_hold_rise = first;
            else if (name == "t_pha_rise") t_pha_rise = first;
            else if (name == "t_late_rise") t_late_rise = first;
            else if (name == "t_hold_fall") t_hold_fall = first;
            else if (name == "t_pha_fall") t_pha_fall = first;
            else if (name == "t_phr_rise") t_phr_rise = first;
            else if (name == "opamp_point") add_point(OPAMP, first, second);
            else if (name == "top_point") add_point(TOP, first, second);
            else if (name == "lag_point") add_point(LAG, first, second);
            else if (name == "step_mid") step_mid = first;
            else if (name == "step_c0") step_c0 = first;
            else if (name == "step_c1") step_c1 = first;
            else if (name == "step_c2") step_c2 = first;
            else if (name == "step_c3") step_c3 = first;
            else if (name == "memory_c1") memory_c1 = first;
            else if (name == "static_c3") static_c3 = first;
            else if (name == "slope_c1") slope_c1 = first;
            else if (name == "slope_c2") slope_c2 = first;
            else if (name == "slope_c3") slope_c3 = first;
            else if (name == "slope_c4") slope_c4 = first;
            else $fatal(1, "model: unknown parameter %s", name);
        end
        $fclose(file);
        if (points[OPAMP] < 2 || points[TOP] < 2 || points[LAG] < 2)
            $fatal(1, "model: tables missing in %s", PARAMS);
        csum = cs + cf + cx + cp;
    end

    // ------------------------------------------------------------------------
    // Opamp DC transfer and the top plate's fall
    // ------------------------------------------------------------------------

    function automatic void add_point(int which, real x, real y);
        if (points[which] == TABLE) $fatal(1, "model: table %0d has too many points", which);
        grid[which][points[which]] = x;
        value[which][points[which]] = y;
        points[which]++;
    endfunction

    // Linear interpolation on a uniform grid, held flat beyond its ends
    function automatic real on_grid(int which, real x);
        real position;
        int  k;
        position = (x - grid[which][0]) / (grid[which][1] - grid[which][0]);
        if (position <= 0.0) return value[which][0];
        if (position >= points[which] - 1) return value[which][points[which] - 1];
        k = int'($floor(position));
        return value[which][k] + (value[which][k + 1] - value[which][k]) * (position - k);
    endfunction

    // Input difference vx - s that holds the output at vo
    function automatic real opamp_input(real vo);
        return on_grid(OPAMP, vo);
    endfunction

    // The opamp's slow tail leaves the input difference at the end of
    // amplify off its DC value by this much
    function automatic real step_offset(real vo);
        real x;
        x = vo - step_mid;
        return step_c0 + x * (step_c1 + x * (step_c2 + x * step_c3));
    endfunction

    // Reset has not quite finished when phr falls, so the charge kept on the
    // summing node still carries a little of the level it was reset from
    function automatic real memory_offset(real held);
        real x;
        x = held - step_mid;
        return x * memory_c1;
    endfunction

    function automatic real static_offset(real vo);
        real x;
        x = vo - step_mid;
        return static_c3 * x * x * x;
    endfunction

    function automatic real slope_offset(real level, real slope);
        return slope * (slope_c1 + slope_c2 * level * level + slope_c3 * slope * slope
                        + slope_c4 * level * slope);
    endfunction

    // Share of its step that the top plate has yet to fall, t ns after pha
    function automatic real top_remaining(real t);
        return on_grid(TOP, t);
    endfunction

    // Track time constant at the top plate's level, in ns
    function automatic real track_tau(real level);
        return on_grid(LAG, level);
    endfunction

    function automatic real leakage(real level);
        return leak_at_mid + leak_slope * (level - leak_mid_level);
    endfunction

    // Output in reset, where s - vx = betar (vo - vx) and vx - s = u(vo)
    function automatic real reset_level();
        real low, high, middle;
        low = 0.0;
        high = 1.5;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (opamp_input(middle) + betar * (middle - vx) > 0.0)
                high = middle;
            else
                low = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------

    initial begin
        phr = 1'b1;
        phrb = 1'b0;
        pha = 1'b0;
        pha_late = 1'b0;
        hold = 1'b0;
        holdb = 1'b1;
    end

    always @(posedge amp) begin
        phr <= #(t_phr_fall) 1'b0;
        phrb <= #(t_phr_fall) 1'b1;
        hold <= #(t_hold_rise) 1'b1;
        holdb <= #(t_hold_rise) 1'b0;
        pha <= #(t_pha_rise) 1'b1;
        pha_late <= #(t_late_rise) 1'b1;
    end

    always @(negedge amp) begin
        hold <= #(t_hold_fall) 1'b0;
        holdb <= #(t_hold_fall) 1'b1;
        pha <= #(t_pha_fall) 1'b0;
        pha_late <= #(t_pha_fall) 1'b0;
        phr <= #(t_phr_rise) 1'b1;
        phrb <= #(t_phr_rise) 1'b0;
    end

    // ------------------------------------------------------------------------
    // Track: the top plates follow the inputs through R1 + R2
    // ------------------------------------------------------------------------

    real top_p, top_n;

    initial begin
        top_p = 0.0;
        top_n = 0.0;
        forever begin
            #(TICK);
            if (!pha) begin
                top_p = top_p + (inp - top_p) * (1.0 - $exp(-TICK / track_tau(top_p)));
                top_n = top_n + (inn - top_n) * (1.0 - $exp(-TICK / track_tau(top_n)));
            end
        end
    end

    // ------------------------------------------------------------------------
    // Opamp: single pole with slewing
    // ------------------------------------------------------------------------

    function automatic real slope(real u, real vo, bit amplifying);
        real linear;
        linear = wu * (u - opamp_input(vo) - (amplifying ? step_offset(vo) : 0.0));
        if (linear >= 0.0)
            return slew_up * $tanh(linear / slew_up);
        return slew_down * $tanh(linear / slew_down);
    endfunction

    // Fine steps while the edges settle, coarse ones after
    function automatic real time_step(real t, real duration);
        real dt;
        dt = (t < 40.0) ? 0.05 : 0.25;
        return (t + dt > duration) ? duration - t : dt;
    endfunction

    // ------------------------------------------------------------------------
    // Reset: each output settles from its held level into divided feedback
    // ------------------------------------------------------------------------

    real vo_reset, held_p, held_n, reset_start;
    real start_p, start_n;

    initial begin
        wait (points[OPAMP] >= 2);
        #0;
        vo_reset = reset_level();
        held_p = vo_reset;
        held_n = vo_reset;
        outp = vo_reset;
        outn = vo_reset;
        reset_start = 0.0;
    end

    task automatic reset_settle(input real duration);
        real t, dt, vp, vn;
        vp = held_p;
        vn = held_n;
        t = 0.0;
        while (t < duration) begin
            dt = time_step(t, duration);
            vp = vp + 1e-9 * dt * slope(-betar * (vp - vx), vp, 1'b0);
            vn = vn + 1e-9 * dt * slope(-betar * (vn - vx), vn, 1'b0);
            t = t + dt;
        end
        start_p = vp;
        start_n = vn;
    endtask

    always @(posedge phr) begin
        reset_start = $realtime;
        held_p = outp;
        held_n = outn;
        outp = vo_reset;
        outn = vo_reset;
    end

    // ------------------------------------------------------------------------
    // Input level and slope per side, from its last two changes
    // ------------------------------------------------------------------------

    real level_now = 0.0, level_before = 0.0;
    realtime changed_now = 0, changed_before = 0;

    // Both inputs may change in one time step, so the history moves on only
    // when time has advanced
    always @(inp or inn) begin
        if ($realtime > changed_now) begin
            level_before = level_now;
            changed_before = changed_now;
        end
        level_now = 0.5 * (inp - inn);
        changed_now = $realtime;
    end

    // A steady input has not changed for longer than its refresh, and has no slope
    function automatic real input_slope();
        if (changed_now <= changed_before || $realtime - changed_now > 1.0) return 0.0;
        return 1e9 * (level_now - level_before) / (changed_now - changed_before);
    endfunction

    // ------------------------------------------------------------------------
    // Sample: charge on each summing node when phr falls
    // ------------------------------------------------------------------------

    real charge_p, charge_n, sampled_p, sampled_n;
    int  noise_seed;
    bit  seeded = 0;

    always @(negedge phr) begin
        real s_p, s_n, noise, slope_term;
        slope_term = slope_offset(level_now, input_slope());
        reset_settle($realtime - reset_start);
        s_p = vx + betar * (start_p - vx);
        s_n = vx + betar * (start_n - vx);
        sampled_p = top_p;
        sampled_n = top_n;

        // Every noise term of the circuit, referred to the input difference
        if (noise_on) begin
            if (!seeded) begin
                noise_seed = seed;
                seeded = 1;
            end
            noise = 1e-8 * $dist_normal(noise_seed, 0, 100000000) * noise_rms;
            sampled_p = sampled_p + 0.5 * noise;
            sampled_n = sampled_n - 0.5 * noise;
        end

        charge_p = cs * (s_p - sampled_p) + cf * (s_p - start_p) + cx * (s_p - start_n) + cp * s_p
                   - (cf - cx) * (memory_offset(held_p) + 0.5 * slope_term);
        charge_n = cs * (s_n - sampled_n) + cf * (s_n - start_n) + cx * (s_n - start_p) + cp * s_n
                   - (cf - cx) * (memory_offset(held_n) - 0.5 * slope_term);
    end

    // ------------------------------------------------------------------------
    // Amplify: the outputs settle onto the charge balance of each node
    // ------------------------------------------------------------------------

    real settled_p, settled_n, amplify_start;

    task automatic amplify(input real duration);
        real t, dt, vp, vn, top_end_p, top_end_n, tp, tn, sp, sn;
        vp = start_p;
        vn = start_n;
        top_end_p = leakage(inp) * inp;
        top_end_n = leakage(inn) * inn;
        t = 0.0;
        while (t < duration) begin
            dt = time_step(t, duration);
            tp = top_end_p + (top_p - top_end_p) * top_remaining(t);
            tn = top_end_n + (top_n - top_end_n) * top_remaining(t);
            sp = (charge_p - (cf - cx) * static_offset(vp) + cs * tp + cf * vp + cx * vn) / csum;
            sn = (charge_n - (cf - cx) * static_offset(vn) + cs * tn + cf * vn + cx * vp) / csum;
            vp = vp + 1e-9 * dt * slope(vx - sp, vp, 1'b1);
            vn = vn + 1e-9 * dt * slope(vx - sn, vn, 1'b1);
            t = t + dt;
        end
        settled_p = vp;
        settled_n = vn;
    endtask

    always @(posedge pha) amplify_start = $realtime;

    // The top plates rest at the leakage level until track resumes
    always @(negedge hold) begin
        amplify($realtime - amplify_start);
        outp = settled_p;
        outn = settled_n;
        top_p = leakage(inp) * inp;
        top_n = leakage(inn) * inn;
    end

endmodule
