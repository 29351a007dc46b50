// Conversion controller of the gleam-stretch fine-time interpolator.
module controller #(
    parameter int WAKE_CYCLES    = 128,
    parameter int RESET_CYCLES   = 16,
    parameter int BLANK_CYCLES   = 8,
    parameter int REFRESH_CYCLES = 8000     // 50 us of idle at 160 MHz
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd_req,
    input  logic       hit_seen,
    input  logic       cmp,
    output logic       pd,
    output logic       arm,
    output logic       run,
    output logic       reset,
    output logic       phi1,
    output logic       phi2,
    output logic       mark,                // one cycle, starting at E2
    output logic [7:0] code,
    output logic       valid,
    output logic       overflow
);

    typedef enum logic [2:0] {
        OFF,
        WAKE,
        ARMED,
        COUNT,
        RELEASE,
        CLEAR
    } state_t;

    state_t      state;
    logic [12:0] timer;
    logic [7:0]  count;
    logic        hit_meta;
    logic        cmp_meta, cmp_sync;
    logic [2:0]  phase;
    logic        phases_on;
    logic        pd_held;
    logic [1:0]  reset_sync;
    logic        rst_sync_n;

    // pd follows rst_n at once, so that the channel is powered down from the first instant of a chip reset
    assign pd = pd_held || !rst_n;

    // RESET SYNCHRONISER
    // rst_n is released asynchronously by the chip; the logic leaves reset two edges later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    // SYNCHRONISERS
    // The second flop of the hit synchroniser is run itself, so run rises at E2.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            hit_meta <= 1'b0;
            cmp_meta <= 1'b1;
            cmp_sync <= 1'b1;
        end else begin
            hit_meta <= hit_seen;
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // CMFB PHASES
    // 20 MHz, three cycles on and one off for each phase.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            phase <= 3'd0;
            phi1  <= 1'b0;
            phi2  <= 1'b0;
        end else begin
            phase <= phase + 3'd1;
            phi1  <= phases_on && (phase == 3'd7 || phase <= 3'd1);
            phi2  <= phases_on && phase >= 3'd3 && phase <= 3'd5;
        end
    end

    // Phases stop from the first synchroniser stage on; between the hit and E1 they may
    // still open a switch, which only moves the common mode.
    assign phases_on = (state == WAKE) || (state == ARMED && !hit_meta);

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state    <= OFF;
            timer    <= '0;
            count    <= '0;
            pd_held  <= 1'b1;
            arm      <= 1'b0;
            run      <= 1'b0;
            reset    <= 1'b1;
            mark     <= 1'b0;
            code     <= '0;
            valid    <= 1'b0;
            overflow <= 1'b0;
        end else begin
            valid <= 1'b0;
            mark  <= 1'b0;
            case (state)
                OFF: begin
                    pd_held <= 1'b1;
                    reset <= 1'b1;
                    timer <= '0;
                    if (!pd_req) begin
                        pd_held <= 1'b0;
                        state <= WAKE;
                    end
                end

                WAKE: begin
                    timer <= timer + 13'd1;
                    if (timer == 13'(WAKE_CYCLES - 1)) begin
                        reset <= 1'b0;
                        arm   <= 1'b1;
                        timer <= '0;
                        state <= ARMED;
                    end
                end

                ARMED: begin
                    timer <= timer + 13'd1;
                    if (hit_meta) begin
                        run   <= 1'b1;
                        mark  <= 1'b1;
                        count <= '0;
                        state <= COUNT;
                    end else if (pd_req || timer == 13'(REFRESH_CYCLES - 1)) begin
                        // Idle refresh: the armed summing nodes see only junctions, so their
                        // leakage is cleared by a reset every 50 us. A hit latched as arm falls is lost.
                        arm   <= 1'b0;
                        timer <= '0;
                        state <= RELEASE;
                    end
                end

                COUNT: begin
                    if (count == 8'd255) begin
                        overflow <= 1'b1;
                        code     <= count;
                        valid    <= 1'b1;
                        arm      <= 1'b0;
                        state    <= RELEASE;
                    end else if (count >= 8'(BLANK_CYCLES) && !cmp_sync) begin
                        overflow <= 1'b0;
                        code     <= count;
                        valid    <= 1'b1;
                        arm      <= 1'b0;
                        state    <= RELEASE;
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                // arm is low for one cycle before run falls, so charge cannot restart
                RELEASE: begin
                    run   <= 1'b0;
                    reset <= 1'b1;
                    timer <= '0;
                    state <= CLEAR;
                end

                CLEAR: begin
                    timer <= timer + 13'd1;
                    if (timer == 13'(RESET_CYCLES - 1)) begin
                        timer <= '0;
                        if (pd_req) begin
                            pd_held <= 1'b1;
                            state <= OFF;
                        end else begin
                            reset <= 1'b0;
                            arm   <= 1'b1;
                            state <= ARMED;
                        end
                    end
                end

                default: state <= OFF;
            endcase
        end
    end

endmodule
