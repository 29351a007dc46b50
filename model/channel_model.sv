// The channel model with the conversion controller, joined through the delays of the controller's cells.
`timescale 1ps/1fs
module channel_model (
    input  real        vdd,
    input  real        vddd,
    input  real        iref,
    input  logic       clk,                 // clock at the chip's pin
    input  logic       rst_n,
    input  logic       pd_req,
    input  logic       hit,
    output logic       hit_seen,
    output logic       cmp,
    output logic       pd,
    output logic       arm,
    output logic       run,
    output logic       reset,
    output logic       phi1,
    output logic       phi2,
    output logic       mark,
    output logic [7:0] code,
    output logic       valid,
    output logic       overflow
);

    // CONTROLLER CELL DELAYS
    // Read from +fixture_params=FILE: clock pin to the logic's clock, the two inputs into the
    // logic, and the logic's clock edge to the analog pins.
    real clk_in_ps, hit_in_ps, cmp_in_ps, out_ps;

    initial begin
        string          path;
        logic [8*40:1]  name;               // a vector, since Icarus scans no string variable
        int             file, found;
        real            value;
        clk_in_ps = -1; hit_in_ps = -1; cmp_in_ps = -1; out_ps = -1;
        if (!$value$plusargs("fixture_params=%s", path)) $fatal(1, "fixture parameters: no +fixture_params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "fixture parameters: cannot open %s", path);
        forever begin
            analog.next_entry(file, found, name, value);
            if (found == 0) break;
            if (found < 0) $fatal(1, "fixture parameters: unreadable line in %s", path);
            case (name)
                "clk_in_ps": clk_in_ps = value;
                "hit_in_ps": hit_in_ps = value;
                "cmp_in_ps": cmp_in_ps = value;
                "out_ps":    out_ps = value;
                default:     $fatal(1, "fixture parameters: unknown name %0s", name);
            endcase
        end
        $fclose(file);
        if (clk_in_ps < 0 || hit_in_ps < 0 || cmp_in_ps < 0 || out_ps < 0)
            $fatal(1, "fixture parameters: a value is missing in %s", path);
    end

    logic clk_logic, hit_logic, cmp_logic;
    logic pd_logic, arm_logic, run_logic, reset_logic, phi1_logic, phi2_logic;

    // Transport delays, so that no edge is swallowed
    always @(clk)      clk_logic <= #(clk_in_ps) clk;
    always @(hit_seen) hit_logic <= #(hit_in_ps) hit_seen;
    always @(cmp)      cmp_logic <= #(cmp_in_ps) cmp;
    always @(pd_logic)    pd    <= #(out_ps) pd_logic;
    always @(arm_logic)   arm   <= #(out_ps) arm_logic;
    always @(run_logic)   run   <= #(out_ps) run_logic;
    always @(reset_logic) reset <= #(out_ps) reset_logic;
    always @(phi1_logic)  phi1  <= #(out_ps) phi1_logic;
    always @(phi2_logic)  phi2  <= #(out_ps) phi2_logic;

    controller logic_core (
        .clk      (clk_logic),
        .rst_n    (rst_n),
        .pd_req   (pd_req),
        .hit_seen (hit_logic),
        .cmp      (cmp_logic),
        .pd       (pd_logic),
        .arm      (arm_logic),
        .run      (run_logic),
        .reset    (reset_logic),
        .phi1     (phi1_logic),
        .phi2     (phi2_logic),
        .mark     (mark),
        .code     (code),
        .valid    (valid),
        .overflow (overflow)
    );

    interpolator_model analog (
        .vdd      (vdd),
        .vddd     (vddd),
        .iref     (iref),
        .hit      (hit),
        .pd       (pd),
        .arm      (arm),
        .run      (run),
        .reset    (reset),
        .phi1     (phi1),
        .phi2     (phi2),
        .hit_seen (hit_seen),
        .cmp      (cmp)
    );

endmodule
