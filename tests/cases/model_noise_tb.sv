// Prints the channel model's hit-time noise at a few charge intervals.
`timescale 1ps/1fs
module model_noise_tb;

    logic hit_seen, cmp;

    interpolator_model analog (
        .vdd      (1.2),
        .vddd     (1.2),
        .iref     (1.25e-6),
        .hit      (1'b0),
        .pd       (1'b0),
        .arm      (1'b0),
        .run      (1'b0),
        .reset    (1'b0),
        .phi1     (1'b0),
        .phi2     (1'b0),
        .hit_seen (hit_seen),
        .cmp      (cmp)
    );

    initial begin
        #1;
        $display("jitter_6p25 = %.6f", analog.jitter_ps(6.25));
        $display("jitter_12p5 = %.6f", analog.jitter_ps(12.5));
        $display("jitter_25 = %.6f", analog.jitter_ps(25.0));
        $finish;
    end

endmodule
