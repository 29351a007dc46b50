// Self-checking bench of the conversion controller around the channel model.
`timescale 1ps/1fs
module logic_tb;

    localparam real PERIOD = 6250.0;
    localparam real FIRST_EDGE = 5000.0;    // rising edges at the clock pin: FIRST_EDGE + n PERIOD
    localparam real LSB = PERIOD / 64.0;
    localparam real TOLERANCE = 1.0;        // ps, on edges that the fixture delays fix exactly
    localparam real MARGIN = 0.02;          // cycles, a flop's window either side of the code's window
    localparam int  WAKE_CYCLES = 128;
    localparam int  RESET_CYCLES = 16;
    localparam int  REFRESH_CYCLES = 8000;
    localparam int  OUTPUTS = 10;

    real        vdd = 0.0, vddd = 0.0, iref = 0.0;
    logic       clk;
    logic       rst_n;
    logic       pd_req = 1'b1;
    logic       hit = 1'b0;
    logic       hit_seen, cmp, pd, arm, run, reset, phi1, phi2, mark, valid, overflow;
    logic [7:0] code;

    channel_model dut (.*);

    int failures = 0;
    int unknowns = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %.3f ns: %0s", $realtime / 1000.0, what);
    endtask

    task automatic check(input bit condition, input string what);
        if (!condition) fail(what);
    endtask

    function automatic bit near(input real value, input real target);
        return value > target - TOLERANCE && value < target + TOLERANCE;
    endfunction

    // CLOCK
    initial begin
        #(FIRST_EDGE - PERIOD / 2);
        forever begin
            clk = 1'b0;
            #(PERIOD / 2);
            clk = 1'b1;
            #(PERIOD / 2);
        end
    end

    // MODEL PARAMETERS
    // Taken from the model and the fixture once they have read their files, so that every
    // expectation below uses exactly the values that the model runs with.
    real seen_ps, clk_in_ps, hit_in_ps, cmp_in_ps, out_ps;
    real t_ref_ns, threshold_mv, comparator_ns, leak_v_per_s;
    real skew_ps;                           // hit path less clock path, at the controller

    task automatic take_parameters();
        seen_ps = dut.analog.seen_ps;
        t_ref_ns = dut.analog.t_ref_ns;
        threshold_mv = dut.analog.threshold_mv;
        comparator_ns = dut.analog.comparator_ns;
        leak_v_per_s = dut.analog.leak_v_per_s;
        clk_in_ps = dut.clk_in_ps;
        hit_in_ps = dut.hit_in_ps;
        cmp_in_ps = dut.cmp_in_ps;
        out_ps = dut.out_ps;
        skew_ps = seen_ps + hit_in_ps - clk_in_ps;

        // The codes are checked to a flop's window, which a noisy crossing would not meet
        if (dut.analog.noise_fixed_ps != 0.0 || dut.analog.noise_white_ps != 0.0 || dut.analog.noise_charge_ps != 0.0)
            $fatal(1, "the logic bench needs the model's noise off");
        if (skew_ps <= 50.0 || skew_ps >= PERIOD / 2 || out_ps >= PERIOD / 2 || clk_in_ps >= PERIOD / 2)
            $fatal(1, "fixture delays outside the range that the hit placement assumes");
    endtask

    // The model's own interpolations of its block-run tables
    function automatic real kept(input real interval_ns);
        return dut.analog.kept(interval_ns);
    endfunction

    function automatic real drop_time(input real fall_v);
        return dut.analog.drop_time(fall_v);
    endfunction

    // First rising edge of the controller's clock strictly after t
    function automatic real logic_edge_after(input real t);
        real first;
        first = FIRST_EDGE + clk_in_ps;
        return first + ($floor((t - first) / PERIOD) + 1.0) * PERIOD;
    endfunction

    // EDGE RECORDS
    real arm_rise, arm_fall, run_rise, run_fall, reset_rise, reset_fall, pd_rise, pd_fall;
    real valid_rise, mark_rise, mark_fall, marked_edge;
    int  valid_count = 0, mark_count = 0;
    bit  valid_open = 1'b0, mark_open = 1'b0;

    always @(posedge arm)   arm_rise = $realtime;
    always @(negedge arm)   arm_fall = $realtime;
    always @(posedge run)   run_rise = $realtime;
    always @(negedge run)   run_fall = $realtime;
    always @(posedge reset) reset_rise = $realtime;
    always @(negedge reset) reset_fall = $realtime;
    always @(posedge pd)    pd_rise = $realtime;
    always @(negedge pd)    pd_fall = $realtime;

    // The chip latches its coarse time at the clock pin's edge that finds mark high, for the cycle before it
    always @(posedge clk) if (mark === 1'b1) marked_edge = $realtime - PERIOD;

    always @(posedge valid) begin
        valid_rise = $realtime;
        valid_count++;
        valid_open = 1'b1;
    end

    always @(negedge valid) begin
        if (valid_open) check(near($realtime - valid_rise, PERIOD), "valid for one cycle");
        valid_open = 1'b0;
    end

    always @(posedge mark) begin
        mark_rise = $realtime;
        mark_count++;
        mark_open = 1'b1;
    end

    always @(negedge mark) begin
        if (mark_open) mark_fall = $realtime;
        mark_open = 1'b0;
    end

    // CMFB PHASES
    // Frozen from run rising to the end of the clear, which is reset opening, or pd rising when
    // a power-down request waits for the conversion.
    bit  frozen = 1'b0, in_wake = 1'b0;
    int  phi1_count = 0, phi2_count = 0;
    real phi1_rise, phi2_rise;

    always @(phi1 or phi2) if (phi1 === 1'b1 && phi2 === 1'b1) fail("phases overlap");

    always @(posedge run) begin
        #1;
        check(phi1 === 1'b0 && phi2 === 1'b0, "phase active during a conversion");
        frozen = 1'b1;
    end

    always @(negedge reset or posedge pd or negedge rst_n) frozen = 1'b0;

    always @(posedge phi1) begin
        if (frozen) fail("phase active during a conversion");
        phi1_rise = $realtime;
        phi1_count++;
    end

    always @(posedge phi2) begin
        if (frozen) fail("phase active during a conversion");
        phi2_rise = $realtime;
        phi2_count++;
    end

    // The first pulse of a wake can be short, since the phase counter runs on through power-down
    always @(negedge phi1)
        if (in_wake && phi1_rise > pd_fall + PERIOD) check(near($realtime - phi1_rise, 3 * PERIOD), "phases three cycles on");
    always @(negedge phi2)
        if (in_wake && phi2_rise > pd_fall + PERIOD) check(near($realtime - phi2_rise, 3 * PERIOD), "phases three cycles on");

    // UNKNOWN OUTPUTS
    // Each output counts once in each reset and once in each stretch between two resets.
    bit [OUTPUTS-1:0] unknown_in_reset = '0, unknown_after = '0;
    bit               watching = 1'b0;

    function automatic bit [OUTPUTS-1:0] unknown_now();
        return {$isunknown(pd), $isunknown(arm), $isunknown(run), $isunknown(reset), $isunknown(phi1),
                $isunknown(phi2), $isunknown(mark), $isunknown(code), $isunknown(valid), $isunknown(overflow)};
    endfunction

    always @(negedge clk) if (watching) unknown_after |= unknown_now();

    task automatic close_after();
        if (watching) begin
            check(unknown_after == '0, "unknown output after reset");
            unknowns += $countones(unknown_after);
        end
        unknown_after = '0;
        watching = 1'b0;
    endtask

    // WAITS
    // Each wait is bounded, so that a controller that never answers fails the check instead of
    // hanging. It returns 1 ps late, after the edge records have been taken.
    typedef enum {ARM_RISE, ARM_FALL, RUN_RISE, VALID_RISE, RESET_RISE} edge_t;

    task automatic await_edge(input edge_t which, input int cycles, output bit seen);
        seen = 1'b0;
        fork
            begin
                case (which)
                    ARM_RISE:   @(posedge arm);
                    ARM_FALL:   @(negedge arm);
                    RUN_RISE:   @(posedge run);
                    VALID_RISE: @(posedge valid);
                    RESET_RISE: @(posedge reset);
                endcase
                seen = 1'b1;
            end
            #(cycles * PERIOD);
        join_any
        disable fork;
        #1;
    endtask

    task automatic await_pd_change(input bit level, input int cycles, output bit seen);
        seen = 1'b0;
        fork
            begin wait (pd === level); seen = 1'b1; end
            #(cycles * PERIOD);
        join_any
        disable fork;
        #1;
    endtask

    task automatic ensure_armed(output bit ready);
        ready = arm === 1'b1;
        if (!ready) await_edge(ARM_RISE, WAKE_CYCLES + 40, ready);
        if (!ready) fail("channel not armed for the next hit");
    endtask

    // HIT PLACEMENT
    // interval_ps is the clock pin's edge E2 less the hit. The hit comes at least 5 ns after now,
    // and every hit is a 2 ns pulse.
    real hit_time;

    always @(posedge hit) #(2000) hit = 1'b0;

    task automatic place_hit(input real interval_ps);
        real edge_time;
        edge_time = FIRST_EDGE + $ceil(($realtime + 5000.0 + interval_ps - FIRST_EDGE) / PERIOD) * PERIOD;
        #(edge_time - interval_ps - $realtime);
        hit_time = $realtime;
        hit = 1'b1;
    endtask


    // ONE CONVERSION
    // E1 is the controller's first clock edge after hit_seen reaches it, and the charge ends at
    // the run pin an edge later. The crossing follows from the kept charge on top of the level
    // that the model held before the hit, the rundown and the threshold, and cmp falls a
    // comparator delay later. A code is accepted if it is the crossing at the controller, in
    // cycles after E2, plus one, rounded up or within a flop's window of that.
    typedef enum {PLAIN, FORCED_HIGH, HIT_IN_CHARGE, HIT_IN_RUNDOWN, HIT_IN_RESET, POWER_DOWN} extra_t;

    int  last_code;
    bit  last_overflow;
    real last_interval;                     // marked edge less the hit
    bit  calibrated = 1'b0;
    real calibration_offset, calibration_slope;

    task automatic convert(input real interval_ps, input extra_t extra);
        real e2, run_due, interval_ns, start_v, peak_v, cmp_fall_due, crossing, estimate, error_lsb;
        int  valids_before, marks_before, code_before;
        real run_before;
        bit  seen;

        ensure_armed(seen);
        if (!seen) return;
        valids_before = valid_count;
        marks_before = mark_count;

        // Hit and the expected edges
        place_hit(interval_ps);
        if (extra == FORCED_HIGH) force dut.analog.cmp = 1'b1;
        e2 = logic_edge_after(hit_time + seen_ps + hit_in_ps) + PERIOD;
        run_due = e2 + out_ps;
        interval_ns = (run_due - hit_time) / 1000.0;
        start_v = dut.analog.v_out + leak_v_per_s * (hit_time - dut.analog.armed_time) * 1e-12;
        peak_v = start_v + kept(interval_ns);
        cmp_fall_due = run_due + 1000.0 * (t_ref_ns + drop_time(peak_v - threshold_mv * 1e-3) + comparator_ns);
        crossing = (cmp_fall_due + cmp_in_ps - e2) / PERIOD;
        if (extra == HIT_IN_CHARGE) begin
            #(3500);
            hit = 1'b1;
        end

        // Charge end
        await_edge(RUN_RISE, 4, seen);
        check(seen && near(run_rise, run_due),
              $sformatf("charge ends at the second edge: run at %.3f ns, E2 at the run pin %.3f ns", run_rise / 1000.0, run_due / 1000.0));
        if (extra == HIT_IN_RUNDOWN) begin
            #(20 * PERIOD);
            hit = 1'b1;
        end
        if (extra == POWER_DOWN) begin
            #(3 * PERIOD);
            pd_req = 1'b1;
        end

        // Result
        await_edge(VALID_RISE, 300, seen);
        if (!seen) begin
            fail("conversion ends within 300 cycles");
            if (extra == FORCED_HIGH) release dut.analog.cmp;
            return;
        end
        #1;
        last_code = code;
        last_overflow = overflow;
        last_interval = marked_edge - hit_time;
        check(mark_count == marks_before + 1 && near(mark_rise, e2) && near(mark_fall, e2 + PERIOD)
              && near(marked_edge, e2 - clk_in_ps),
              $sformatf("mark for the cycle from E2: %.3f to %.3f ns, E2 at %.3f ns", mark_rise / 1000.0, mark_fall / 1000.0, e2 / 1000.0));
        check(near(valid_rise, e2 + (last_code + 1) * PERIOD), "valid at the end of the count");
        if (extra == FORCED_HIGH) begin
            check(last_overflow && last_code == 255, $sformatf("overflow at 255: code %0d, overflow %0d", last_code, last_overflow));
        end else begin
            check(!last_overflow, "no overflow in range");
            check(last_code - 1 - crossing > -MARGIN && last_code - 1 - crossing < 1.0 + MARGIN,
                  $sformatf("code against the hit time: code %0d, crossing %.3f cycles after E2", last_code, crossing));
            if (calibrated) begin
                estimate = marked_edge - (calibration_offset + calibration_slope * last_code);
                error_lsb = (estimate - hit_time) / LSB;
                check(error_lsb >= -1.0 && error_lsb <= 1.0, $sformatf("time stamp within one LSB: off by %.2f LSB", error_lsb));
            end
        end
        if (extra == POWER_DOWN) check(pd === 1'b0, "pd waits for the conversion");

        // Clear
        await_edge(ARM_FALL, 2, seen);
        check(seen && near(arm_fall, valid_rise + out_ps), "arm falls with valid");
        fork
            begin @(negedge run); end
            #(4 * PERIOD);
        join_any
        disable fork;
        #1;
        check(near(run_fall - arm_fall, PERIOD) && near(reset_rise, run_fall), "run falls a cycle after arm");
        if (extra == HIT_IN_RESET) begin
            #(4 * PERIOD);
            hit = 1'b1;
        end
        if (extra == FORCED_HIGH) release dut.analog.cmp;
        if (extra == POWER_DOWN) begin
            await_pd_change(1'b1, RESET_CYCLES + 4, seen);
            check(seen && near(pd_rise - reset_rise, RESET_CYCLES * PERIOD) && pd_rise > valid_rise,
                  $sformatf("pd waits for the conversion and the clear: pd rose %.1f cycles after reset", (pd_rise - reset_rise) / PERIOD));
            #1;
            check(seen && !arm && !run && reset, "power-down after the clear");
            check(valid_count == valids_before + 1, "one valid per conversion");
            return;
        end
        await_edge(ARM_RISE, RESET_CYCLES + 4, seen);
        check(seen && near(arm_rise - run_fall, RESET_CYCLES * PERIOD), "reset lasts 16 cycles");
        check(seen && near(reset_fall, arm_rise), "reset open while armed");
        check(valid_count == valids_before + 1, "one valid per conversion");

        // A second hit must leave no conversion behind
        if (extra == HIT_IN_CHARGE || extra == HIT_IN_RUNDOWN || extra == HIT_IN_RESET) begin
            code_before = code;
            run_before = run_rise;
            #(300 * PERIOD);
            check(run_rise == run_before && valid_count == valids_before + 1 && code == code_before,
                  extra == HIT_IN_RESET ? "hit during reset ignored" : "second hit during a conversion ignored");
        end
    endtask

    // CALIBRATION
    // Two end phases, each spread over one LSB, as the chip's two-point calibration takes them
    task automatic calibrate(input int hits);
        real early_ps, late_ps, sum_interval [2], sum_code [2];
        early_ps = PERIOD + skew_ps + 1000.0;
        late_ps = 2 * PERIOD + skew_ps - 1000.0;
        for (int side = 0; side < 2; side++) begin
            sum_interval[side] = 0.0;
            sum_code[side] = 0.0;
            for (int k = 0; k < hits; k++) begin
                convert((side == 0 ? early_ps : late_ps) + ((k + 0.5) / hits - 0.5) * LSB, PLAIN);
                sum_interval[side] += last_interval;
                sum_code[side] += last_code;
            end
        end
        if (sum_code[1] == sum_code[0]) begin
            fail("calibration: both end phases give the same codes");
            return;
        end
        calibration_slope = (sum_interval[1] - sum_interval[0]) / (sum_code[1] - sum_code[0]);
        calibration_offset = (sum_interval[0] - calibration_slope * sum_code[0]) / hits;
        calibrated = 1'b1;
    endtask

    // WAKE
    // pd falls at the first edge that finds pd_req low, and arm rises 128 cycles later.
    task automatic wake_up();
        real pd_due;
        bit  seen;
        pd_req = 1'b0;
        pd_due = logic_edge_after($realtime) + out_ps;
        await_pd_change(1'b0, 4, seen);
        check(seen && near(pd_fall, pd_due), "pd falls at the edge after pd_req");
        in_wake = 1'b1;
        phi1_count = 0;
        phi2_count = 0;
        await_edge(ARM_RISE, WAKE_CYCLES + 4, seen);
        in_wake = 1'b0;
        check(seen && near(arm_rise - pd_fall, WAKE_CYCLES * PERIOD), "wake lasts 128 cycles");
        check(phi1_count >= 15 && phi2_count >= 15, "phases run in wake");
        #1;
        check(seen && !reset, "reset open while armed");
    endtask

    // RESET
    // rst_n falls at assert_time, and rises offset_ps from a clock edge of the controller with
    // pd_req low. pd follows rst_n at once, and the sequence runs from the third edge after rst_n rises.
    task automatic reset_round(input real assert_time, input real offset_ps);
        real release_time, pd_due;
        bit  seen;

        #(assert_time - $realtime);
        close_after();
        rst_n = 1'b0;
        #(out_ps + 1.0);
        check(pd === 1'b1, "pd follows rst_n at once");
        unknown_in_reset = unknown_now();
        check(pd === 1'b1 && reset === 1'b1 && arm === 1'b0 && run === 1'b0 && phi1 === 1'b0 && phi2 === 1'b0
              && mark === 1'b0 && valid === 1'b0 && overflow === 1'b0 && code === 8'd0, "reset state");
        #(5 * PERIOD);
        unknown_in_reset |= unknown_now();
        check(unknown_in_reset == '0, "unknown output in reset");
        unknowns += $countones(unknown_in_reset);
        pd_req = 1'b0;

        release_time = logic_edge_after($realtime + PERIOD) + offset_ps;
        #(release_time - $realtime);
        rst_n = 1'b1;
        watching = 1'b1;

        pd_due = logic_edge_after(release_time) + 2 * PERIOD + out_ps;
        await_pd_change(1'b0, 6, seen);
        check(seen && near(pd_fall, pd_due), $sformatf("logic leaves reset two edges after rst_n (rst_n rose %.0f ps from an edge)", offset_ps));
        await_edge(ARM_RISE, WAKE_CYCLES + 4, seen);
        check(seen && near(arm_rise - pd_fall, WAKE_CYCLES * PERIOD), "wake lasts 128 cycles");
        convert(PERIOD + skew_ps + PERIOD / 3, PLAIN);
    endtask

    // SEQUENCE
    real intervals [$];
    real idle_start;

    initial begin
        bit seen;

        // The loaders of the model and the fixture run first, and rst_n falls at time 0 so that
        // the controller sees a reset edge.
        #0;
        take_parameters();
        rst_n = 1'b0;
        #(100);
        vdd = 1.2;
        vddd = 1.2;
        iref = 1.25e-6;

        // FIRST RESET
        #(900);
        check(pd === 1'b1, "pd follows rst_n at once");
        unknown_in_reset = unknown_now();
        check(pd === 1'b1 && reset === 1'b1 && arm === 1'b0 && run === 1'b0 && phi1 === 1'b0 && phi2 === 1'b0
              && mark === 1'b0 && valid === 1'b0 && overflow === 1'b0 && code === 8'd0, "reset state");
        #(4 * PERIOD);
        unknown_in_reset |= unknown_now();
        check(unknown_in_reset == '0, "unknown output in reset");
        unknowns += $countones(unknown_in_reset);
        #(1234.0);
        rst_n = 1'b1;
        watching = 1'b1;
        #(20 * PERIOD);
        check(pd === 1'b1 && arm === 1'b0 && reset === 1'b1, "pd held while pd_req is high");
        #(PERIOD / 3);
        wake_up();

        // CALIBRATION
        calibrate(16);

        // HITS ACROSS A CLOCK PERIOD
        // Stepped by a sixteenth of the period less a sixteenth of an LSB, so that each lands at
        // another place within its bin
        for (int k = 0; k < 16; k++) intervals.push_back(PERIOD + skew_ps + (k + 0.5) * (PERIOD - LSB) / 16);
        foreach (intervals[k]) convert(intervals[k], PLAIN);
        intervals.delete();

        // HITS NEXT TO EACH EDGE
        // Both sides of the controller's rising and falling edges, which for the rising edge are the
        // two ends of the window, and of the clock pin's edges.
        for (int side = -1; side <= 1; side += 2)
            for (int k = 0; k < 2; k++) begin
                real distance;
                distance = k == 0 ? 10.0 : 40.0;
                intervals.push_back(side < 0 ? PERIOD + skew_ps + distance : 2 * PERIOD + skew_ps - distance);
                intervals.push_back(1.5 * PERIOD + skew_ps + side * distance);
                intervals.push_back(2 * PERIOD + side * distance);
                intervals.push_back(1.5 * PERIOD + side * distance);
            end
        foreach (intervals[k]) convert(intervals[k], PLAIN);

        // OVERFLOW
        // The bench holds cmp high for the whole conversion, so the count runs out.
        convert(1.5 * PERIOD + skew_ps, FORCED_HIGH);
        convert(1.25 * PERIOD + skew_ps, PLAIN);

        // SECOND HITS
        convert(1.5 * PERIOD + skew_ps, HIT_IN_CHARGE);
        convert(1.5 * PERIOD + skew_ps, HIT_IN_RUNDOWN);
        convert(1.5 * PERIOD + skew_ps, HIT_IN_RESET);

        // POWER-DOWN REQUEST DURING A CONVERSION
        convert(1.7 * PERIOD + skew_ps, POWER_DOWN);
        #(10 * PERIOD + 777.0);
        check(pd === 1'b1 && arm === 1'b0 && reset === 1'b1, "pd held while pd_req is high");
        wake_up();
        convert(1.3 * PERIOD + skew_ps, PLAIN);

        // IDLE REFRESH
        ensure_armed(seen);
        idle_start = arm_rise;
        await_edge(ARM_FALL, REFRESH_CYCLES + 100, seen);
        check(seen && near(arm_fall - idle_start, REFRESH_CYCLES * PERIOD),
              $sformatf("idle refresh every 8000 cycles: arm high for %.1f cycles", (seen ? arm_fall - idle_start : $realtime - idle_start) / PERIOD));
        if (seen) begin
            await_edge(ARM_RISE, RESET_CYCLES + 4, seen);
            check(seen && near(reset_rise - arm_fall, PERIOD) && near(reset_fall - reset_rise, RESET_CYCLES * PERIOD),
                  "reset lasts 16 cycles");
            #1;
            check(seen && arm && !reset, "armed again after the refresh");
            convert(1.6 * PERIOD + skew_ps, PLAIN);
        end

        // RESET AT SEVERAL PHASES
        // rst_n falls while armed, in the rundown, in the wake, in the clear, in the charge and in
        // power-down, and rises next to the controller's clock edge on both sides and at three
        // places between.
        reset_round($realtime + 20 * PERIOD + 333.0, -40.0);

        place_hit(1.5 * PERIOD + skew_ps);
        await_edge(RUN_RISE, 4, seen);
        reset_round($realtime + 30 * PERIOD + 1111.0, -10.0);

        pd_req = 1'b1;
        await_pd_change(1'b1, RESET_CYCLES + 8, seen);
        check(seen && near(pd_rise - reset_rise, RESET_CYCLES * PERIOD) && !arm, "power-down after the clear");
        pd_req = 1'b0;
        await_pd_change(1'b0, 4, seen);
        reset_round($realtime + 50 * PERIOD + 2222.0, 10.0);

        place_hit(1.5 * PERIOD + skew_ps);
        await_edge(RESET_RISE, 300, seen);
        reset_round($realtime + 5 * PERIOD + 555.0, 40.0);

        reset_round($realtime + 7 * PERIOD + 4321.0, PERIOD / 4);

        place_hit(1.2 * PERIOD + skew_ps);
        reset_round($realtime + 1000.0, PERIOD / 2);

        pd_req = 1'b1;
        await_pd_change(1'b1, RESET_CYCLES + 8, seen);
        reset_round($realtime + 3 * PERIOD + 3000.0, 3 * PERIOD / 4);

        close_after();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

    initial begin
        #(2.0e9);
        fail("time-out");
        unknowns += $countones(unknown_after);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
