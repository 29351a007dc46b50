// Drives the channel model with sets of hits and writes each conversion to a CSV file.
`timescale 1ps/1fs
module hits_tb;

    localparam real PERIOD = 6250.0;
    localparam real FIRST_EDGE = 2000.0;    // rising edges at FIRST_EDGE + n PERIOD, as in the transistor benches
    localparam real BIN = PERIOD / 64.0;

    real        vdd, vddd;
    real        iref = 1.25e-6;
    logic       clk;
    logic       rst_n;
    logic       pd_req = 1'b0;
    logic       hit = 1'b0;
    logic       hit_seen, cmp, pd, arm, run, reset, phi1, phi2, mark, valid, overflow;
    logic [7:0] code;

    channel_model dut (.*);

    // CLOCK
    realtime last_edge = 0;
    initial begin
        clk = 1'b0;
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            last_edge = $realtime;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // ONE CONVERSION
    // The hit lands interval_ps before a clock edge, at least 5 ns after arm rose. The edge that
    // really ended the charge is the last one before run rose.
    int      out;
    realtime arm_time, hit_time, edge_time, fall_time;
    bit      fell;

    always @(posedge arm) arm_time = $realtime;
    always @(posedge run) edge_time = last_edge;
    always @(negedge cmp) begin
        fall_time = $realtime;
        fell = 1'b1;
    end

    task automatic convert(input string set, input real interval_ps);
        real  target;
        int   edges;
        if (!arm) @(posedge arm);
        target = $realtime + 5000.0 + interval_ps;
        edges = $ceil((target - FIRST_EDGE) / PERIOD);
        #(FIRST_EDGE + edges * PERIOD - interval_ps - $realtime);
        hit_time = $realtime;
        fell = 1'b0;
        hit = 1'b1;
        #(20000) hit = 1'b0;
        @(posedge valid);
        #1;
        $fdisplay(out, "%s,%.3f,%.5f,%0d,%0d", set, edge_time - hit_time,
                  fell ? (fall_time - edge_time) / PERIOD : -1.0, code, overflow);
        @(posedge arm);
    endtask

    // SETS
    real     early_ps, late_ps, interval, step;
    int      calibration_hits, density_hits, phase_hits, seed;
    string   path, agree_path;

    initial begin
        int    agree_file, count;
        real   value;

        if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd=VOLTS");
        vddd = vdd;
        if (!$value$plusargs("early_ps=%f", early_ps)) early_ps = 7277.0;
        if (!$value$plusargs("late_ps=%f", late_ps)) late_ps = 11492.0;
        if (!$value$plusargs("calibration_hits=%d", calibration_hits)) calibration_hits = 64;
        if (!$value$plusargs("phase_hits=%d", phase_hits)) phase_hits = 16;
        if (!$value$plusargs("density_hits=%d", density_hits)) density_hits = 65536;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;

        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "cannot write %s", path);
        $fdisplay(out, "set,t_int_ps,crossing,code,overflow");

        // rst_n falls at time 0, so that the controller sees a reset edge
        rst_n = 1'b0;
        #(1000) rst_n = 1'b1;

        // End phases, each spread over one nominal bin
        for (int k = 0; k < calibration_hits; k++)
            convert("cal_a", early_ps + ((k + 0.5) / calibration_hits - 0.5) * BIN);
        for (int k = 0; k < calibration_hits; k++)
            convert("cal_b", late_ps + ((k + 0.5) / calibration_hits - 0.5) * BIN);

        // Phases across one clock period, stepped by a whole number of bins less 1/phase_hits of
        // one, so that each lands at another place within its bin
        step = (PERIOD / phase_hits / BIN - 1.0 / phase_hits) * BIN;
        for (int k = 0; k < phase_hits; k++)
            convert("phase", PERIOD + (PERIOD - (phase_hits - 1) * step) / 2 + k * step);

        // Hits at given intervals, one a line in ps
        if ($value$plusargs("agree=%s", agree_path)) begin
            agree_file = $fopen(agree_path, "r");
            if (agree_file == 0) $fatal(1, "cannot open %s", agree_path);
            while ($fscanf(agree_file, "%f\n", value) == 1) convert("agree", value);
            $fclose(agree_file);
        end

        // Code density: one hit in each of density_hits equal slots of a clock period, at a seeded
        // uniform place within its slot
        for (int k = 0; k < density_hits; k++) begin
            interval = PERIOD + (k + real'($unsigned($random(seed)) % 32'd1000000) / 1e6) / density_hits * PERIOD;
            convert("density", interval);
        end

        $fclose(out);
        $finish;
    end

endmodule
