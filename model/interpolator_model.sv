// Real-number model of the gleam-stretch analog channel, with the ports of the interpolator top cell.
`timescale 1ps/1fs
module interpolator_model #(
    parameter int POINTS = 5,               // charge intervals of the block run
    parameter int STEPS = 10                // times of the rundown's drop, the first at zero
) (
    input  real  vdd,
    input  real  vddd,
    input  real  iref,                      // A, into the pin
    input  logic hit,
    input  logic pd,
    input  logic arm,
    input  logic run,
    input  logic reset,
    input  logic phi1,
    input  logic phi2,
    output logic hit_seen,
    output logic cmp
);

    // BLOCK-RUN PARAMETERS
    // Read from the file named by +model_params=FILE, one "name value" pair a line.
    real seen_ps;                           // hit pin to hit_seen pin, rising
    real unseen_ps;                         // arm pin to hit_seen pin, falling
    real charge_ns [POINTS];                // hit pin to run pin
    real kept_v [POINTS];                   // differential output t_ref after run, less its level before the hit
    real t_ref_ns;
    real rundown_ns [STEPS];                // time since t_ref after run
    real drop_v [STEPS];                    // fall of the differential output over that time
    real threshold_mv;                      // comparator, differential
    real comparator_ns;                     // comparator delay at the rundown slope
    real cmp_rise_ns;                       // comparator back high after reset
    real reset_tau_ns;                      // settling of the output while reset is closed
    real reset_offset_mv;                   // output at the end of a long reset
    real leak_v_per_s;                      // differential drift of the armed integrator
    // Single-conversion noise at hit time, an estimate from .noise, in three parts given at
    // noise_t_int_ns: taken once at the decision and reset, white over the charge and rundown
    // (grows as the square root of the interval), and frozen over the charge (grows as the interval)
    real noise_fixed_ps;
    real noise_white_ps;
    real noise_charge_ps;
    real noise_t_int_ns;
    int  noise_seed;

    // STATE
    logic    latch;
    bit      rundown;
    real     hit_time, armed_time, reset_time, v_out, v_peak, peak_time;
    int      conversion;                    // tags a scheduled comparator edge, so that reset cancels it
    int      seed;
    bit      loaded;

    // PARAMETER FILES
    // One "name value" entry, past blank lines and comment lines (#): 1 for an entry, 0 at the
    // end of the file, -1 for a line that does not read. The fixture's loader uses it too.
    task automatic next_entry(input int file, output int status, output logic [8*40:1] name, output real value);
        logic [8*400:1] rest;
        int             found;
        status = 0;
        forever begin
            found = $fscanf(file, "%s", name);
            if (found != 1) return;
            if (!comment(name)) break;
            found = $fgets(rest, file);
        end
        found = $fscanf(file, "%f", value);
        status = found == 1 ? 1 : -1;
    endtask

    // The scanned word sits right-justified in the vector, so its first character is the
    // highest byte that is not zero.
    function automatic bit comment(input logic [8*40:1] word);
        for (int k = 40; k >= 1; k--)
            if (word[8 * k -: 8] != 8'd0) return word[8 * k -: 8] == "#";
        return 1'b0;
    endfunction

    task automatic load(input string path);
        int             file, found, charges, kepts, times, drops;
        logic [8*40:1]  name;               // a vector, since Icarus scans no string variable
        real            value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
        charges = 0; kepts = 0; times = 0; drops = 0;
        noise_seed = -1;
        seen_ps = -1; unseen_ps = -1; t_ref_ns = -1; threshold_mv = 1e9;
        comparator_ns = -1; cmp_rise_ns = -1; reset_tau_ns = -1; reset_offset_mv = 1e9;
        leak_v_per_s = 1e9; noise_fixed_ps = -1; noise_white_ps = -1; noise_charge_ps = -1; noise_t_int_ns = -1;
        forever begin
            next_entry(file, found, name, value);
            if (found == 0) break;
            if (found < 0) $fatal(1, "model parameters: unreadable line in %s", path);
            case (name)
                "seen_ps":          seen_ps = value;
                "unseen_ps":        unseen_ps = value;
                "t_ref_ns":         t_ref_ns = value;
                "threshold_mv":     threshold_mv = value;
                "comparator_ns":    comparator_ns = value;
                "cmp_rise_ns":      cmp_rise_ns = value;
                "reset_tau_ns":     reset_tau_ns = value;
                "reset_offset_mv":  reset_offset_mv = value;
                "leak_v_per_s":     leak_v_per_s = value;
                "noise_fixed_ps":   noise_fixed_ps = value;
                "noise_white_ps":   noise_white_ps = value;
                "noise_charge_ps":  noise_charge_ps = value;
                "noise_t_int_ns":   noise_t_int_ns = value;
                "noise_seed":       noise_seed = int'(value);
                "charge_ns": begin
                    if (charges == POINTS) $fatal(1, "model parameters: more than %0d charge intervals", POINTS);
                    charge_ns[charges++] = value;
                end
                "kept_v": begin
                    if (kepts == POINTS) $fatal(1, "model parameters: more than %0d kept levels", POINTS);
                    kept_v[kepts++] = value;
                end
                "rundown_ns": begin
                    if (times == STEPS) $fatal(1, "model parameters: more than %0d rundown times", STEPS);
                    rundown_ns[times++] = value;
                end
                "drop_v": begin
                    if (drops == STEPS) $fatal(1, "model parameters: more than %0d rundown drops", STEPS);
                    drop_v[drops++] = value;
                end
                default: $fatal(1, "model parameters: unknown name %0s", name);
            endcase
        end
        $fclose(file);
        if (charges != POINTS || kepts != POINTS) $fatal(1, "model parameters: not %0d charge points", POINTS);
        if (times != STEPS || drops != STEPS) $fatal(1, "model parameters: not %0d rundown points", STEPS);
        if (seen_ps < 0 || unseen_ps < 0 || t_ref_ns <= 0 || threshold_mv > 1e8
            || comparator_ns < 0 || cmp_rise_ns < 0 || reset_tau_ns <= 0 || reset_offset_mv > 1e8
            || leak_v_per_s > 1e8 || noise_fixed_ps < 0 || noise_white_ps < 0 || noise_charge_ps < 0
            || noise_t_int_ns <= 0 || noise_seed < 0)
            $fatal(1, "model parameters: a value is missing or out of range in %s", path);
        for (int k = 1; k < POINTS; k++)
            if (charge_ns[k] <= charge_ns[k - 1]) $fatal(1, "model parameters: charge points out of order");
        for (int k = 1; k < STEPS; k++)
            if (rundown_ns[k] <= rundown_ns[k - 1] || drop_v[k] <= drop_v[k - 1])
                $fatal(1, "model parameters: rundown points out of order");
        seed = noise_seed;
        loaded = 1'b1;
    endtask

    initial begin
        string path;
        loaded = 1'b0;
        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model parameters: no +model_params=FILE");
        load(path);
    end

    // CHARGE KEPT BY THE INTEGRATOR
    // Piecewise linear in the charge interval between the block run's points, straight beyond them.
    function automatic real kept(input real interval_ns);
        int k;
        k = 0;
        while (k < POINTS - 2 && interval_ns > charge_ns[k + 1]) k++;
        return kept_v[k] + (kept_v[k + 1] - kept_v[k]) * (interval_ns - charge_ns[k]) / (charge_ns[k + 1] - charge_ns[k]);
    endfunction

    // RUNDOWN
    // The drop since t_ref, piecewise linear in time between the block run's points, and the time
    // that a given drop takes
    function automatic real drop(input real time_ns);
        int k;
        k = 0;
        while (k < STEPS - 2 && time_ns > rundown_ns[k + 1]) k++;
        return drop_v[k] + (drop_v[k + 1] - drop_v[k]) * (time_ns - rundown_ns[k]) / (rundown_ns[k + 1] - rundown_ns[k]);
    endfunction

    function automatic real drop_time(input real fall_v);
        int k;
        k = 0;
        while (k < STEPS - 2 && fall_v > drop_v[k + 1]) k++;
        return rundown_ns[k] + (rundown_ns[k + 1] - rundown_ns[k]) * (fall_v - drop_v[k]) / (drop_v[k + 1] - drop_v[k]);
    endfunction

    // Charge rate at the interval, to refer a hit-time jitter to the output
    function automatic real kept_slope(input real interval_ns);
        return (kept(interval_ns + 0.5) - kept(interval_ns - 0.5)) / 1e-9;
    endfunction

    // Hit-time noise of one conversion at the interval (ps rms)
    function automatic real jitter_ps(input real interval_ns);
        real ratio;
        ratio = interval_ns / noise_t_int_ns;
        return $sqrt(noise_fixed_ps ** 2 + noise_white_ps ** 2 * ratio + (noise_charge_ps * ratio) ** 2);
    endfunction

    // Standard normal draw, Box-Muller on the model's own seeded stream
    function automatic real gauss();
        real u1, u2;
        u1 = (real'($unsigned($random(seed)) % 32'd1000000) + 0.5) / 1e6;
        u2 = (real'($unsigned($random(seed)) % 32'd1000000) + 0.5) / 1e6;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // SUPPLIES
    // Outside the specification's range, or with no reference current, nothing the model says holds.
    wire powered = vdd >= 1.08 && vdd <= 1.32 && vddd >= 1.08 && vddd <= 1.32 && iref > 1.0e-6 && iref < 1.5e-6;

    // HIT LATCH
    // Edge-set while armed; arm low clears it. A second hit finds it set and changes nothing.
    always @(posedge hit) begin
        if (powered && !pd && arm && !latch && !run) begin
            latch = 1'b1;
            hit_time = $realtime;
            hit_seen <= #(seen_ps) 1'b1;
        end
    end

    always @(negedge arm or posedge pd) begin
        if (latch) hit_seen <= #(unseen_ps) 1'b0;
        latch = 1'b0;
    end

    // CHARGE AND RUNDOWN
    // The output t_ref after run is the level it held before the hit (the reset residual and the
    // leakage drift since reset opened) plus the charge kept over the pin-to-pin interval. It then
    // runs down, and cmp falls a comparator delay after it crosses the threshold.
    task automatic fall_after(input int tag, input real delay_ps);
        #(delay_ps);
        if (tag == conversion && !reset) cmp = 1'b0;
    endtask

    always @(posedge run) begin
        real interval_ns, jitter_v, start_v, cross_ns;
        if (latch && !reset) begin
            interval_ns = ($realtime - hit_time) / 1000.0;
            jitter_v = jitter_ps(interval_ns) * 1e-12 * kept_slope(interval_ns) * gauss();
            start_v = v_out + leak_v_per_s * (hit_time - armed_time) * 1e-12;
            v_peak = start_v + kept(interval_ns) + jitter_v;
            peak_time = $realtime + t_ref_ns * 1000.0;
            rundown = 1'b1;
            cross_ns = t_ref_ns + drop_time(v_peak - threshold_mv * 1e-3);
            conversion++;
            fork
                fall_after(conversion, (cross_ns + comparator_ns) * 1000.0);
            join_none
        end
    end

    // RESET
    // Closing reset cancels a crossing still to come, and cmp returns high. The output settles
    // towards the switches' offset while reset is closed.
    always @(posedge reset) begin
        conversion++;
        if (rundown) v_out = v_peak - drop(($realtime - peak_time) / 1000.0);
        rundown = 1'b0;
        reset_time = $realtime;
        cmp <= #(cmp_rise_ns * 1000.0) 1'b1;
    end

    always @(negedge reset) begin
        v_out = reset_offset_mv * 1e-3
                + (v_out - reset_offset_mv * 1e-3) * $exp(-($realtime - reset_time) / (reset_tau_ns * 1000.0));
        armed_time = $realtime;
    end

    // POWER-DOWN AND SUPPLIES
    always @(posedge pd) begin
        conversion++;
        rundown = 1'b0;
        cmp = 1'b1;
        v_out = 0.0;
    end

    always @(powered) begin
        if (!powered) begin
            hit_seen = 1'bx;
            cmp = 1'bx;
        end else begin
            hit_seen = 1'b0;
            cmp = 1'b1;
        end
    end

    initial begin
        latch = 1'b0;
        hit_seen = 1'bx;
        cmp = 1'bx;
        rundown = 1'b0;
        v_out = 0.0;
        v_peak = 0.0;
        armed_time = 0.0;
        reset_time = 0.0;
        peak_time = 0.0;
        hit_time = 0.0;
        conversion = 0;
    end

endmodule
